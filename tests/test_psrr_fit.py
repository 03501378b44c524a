"""Supply rejection fit tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import psrr_fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "psrr"
FREQUENCY = 437.5e3
TIMES = 1499e-9 + 500e-9 * numpy.arange(32)


def held(peak, phase=0.0):
    return 1.1 + peak * numpy.sin(2 * math.pi * FREQUENCY * TIMES + phase)


def test_known_amplitude():
    assert psrr_fit.fit_amplitude(TIMES, held(1e-3, 0.7), FREQUENCY) == pytest.approx(1e-3, rel=1e-6)


def test_thirty_db_case():
    tone, times, values = psrr_fit.read_log((CASES / "thirty_db.log").read_text())
    rejection = psrr_fit.rejection_db(tone[0], psrr_fit.fit_amplitude(times, values, tone[1]))
    assert rejection == pytest.approx(30.0, abs=0.01)


def test_factor_of_two_moves_six_db():
    single = psrr_fit.rejection_db(0.01, psrr_fit.fit_amplitude(TIMES, held(0.5e-3), FREQUENCY))
    double = psrr_fit.rejection_db(0.01, psrr_fit.fit_amplitude(TIMES, held(1e-3), FREQUENCY))
    assert single == pytest.approx(26.02, abs=0.01)
    assert single - double == pytest.approx(6.02, abs=0.01)


def test_swapped_sign_keeps_amplitude():
    plus = psrr_fit.fit_amplitude(TIMES, held(1e-3), FREQUENCY)
    minus = psrr_fit.fit_amplitude(TIMES, held(-1e-3), FREQUENCY)
    assert plus == pytest.approx(minus, rel=1e-9)


def test_other_frequency_is_not_counted():
    other = 1.1 + 1e-3 * numpy.sin(2 * math.pi * 187.5e3 * TIMES)
    assert psrr_fit.fit_amplitude(TIMES, other, FREQUENCY) < 1e-6


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "psrr_fit.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_sample_fails():
    with pytest.raises(psrr_fit.FitError):
        psrr_fit.read_log((CASES / "garbled.log").read_text())


def test_short_record_fails():
    with pytest.raises(psrr_fit.FitError):
        psrr_fit.read_log((CASES / "short.log").read_text())


def test_missing_tone_line_fails():
    text = (CASES / "thirty_db.log").read_text().split("\n", 1)[1]
    with pytest.raises(psrr_fit.FitError):
        psrr_fit.read_log(text)


def test_script_prints_figure(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "thirty_db.log").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "psrr_fit.py"), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    assert "rejection_db = 30.0" in result.stdout
