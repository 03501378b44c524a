"""Supply rejection plot"""

import math
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import psrr_fit  # noqa: E402


def main(log_path, image_path, title):
    print(f"reading {log_path}")
    (tone_peak, frequency), times, values = psrr_fit.read_log(Path(log_path).read_text())
    held_peak = psrr_fit.fit_amplitude(times, values, frequency)

    # fit the tone again for its phase and offset
    phase = 2 * math.pi * frequency * times
    basis = numpy.column_stack([numpy.ones_like(times), numpy.cos(phase), numpy.sin(phase)])
    coefficients = numpy.linalg.lstsq(basis, values, rcond=None)[0]
    fine = numpy.linspace(times[0], times[-1], 2000)
    fine_phase = 2 * math.pi * frequency * fine
    fitted = coefficients[0] + coefficients[1] * numpy.cos(fine_phase) + coefficients[2] * numpy.sin(fine_phase)

    # draw the held values in microvolts about their mean
    mean = coefficients[0]
    figure, axes = plt.subplots(figsize=(7, 3.2))
    axes.plot(times * 1e6, (values - mean) * 1e6, "o", markersize=4, label="held values")
    axes.plot(fine * 1e6, (fitted - mean) * 1e6, linewidth=1, label="fitted tone")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("held output - mean (uV)")
    rejection = psrr_fit.rejection_db(tone_peak, held_peak)
    axes.set_title(f"{title}: {held_peak * 1e6:.0f} uV peak from {tone_peak * 1e3:.0f} mV peak, {rejection:.1f} dB")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(image_path, dpi=80)
    print(f"wrote {image_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: psrr.py RUN_LOG IMAGE TITLE")
    try:
        main(*sys.argv[1:])
    except (psrr_fit.FitError, OSError) as error:
        sys.exit(f"psrr plot failed: {error}")
