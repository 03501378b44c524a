"""Supply rejection from held samples"""

import math
import os
import re
import sys
from pathlib import Path

import numpy

SAMPLES = 32
TONE = re.compile(r"^psrr tone (\S+) V peak at (\S+) Hz\s*$")
SAMPLE = re.compile(r"^psrr sample (\S+) (\S+) (\S+)\s*$")


class FitError(Exception):
    pass


def read_log(text):
    tone = None
    samples = {}
    for line in text.splitlines():
        match = TONE.match(line)
        if match:
            try:
                tone = (float(match.group(1)), float(match.group(2)))
            except ValueError:
                raise FitError(f"unparsed tone line: {line!r}")
            continue
        match = SAMPLE.match(line)
        if match:
            try:
                index = int(match.group(1))
                samples[index] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise FitError(f"unparsed sample line: {line!r}")
    if tone is None:
        raise FitError("no tone line in the log")
    if sorted(samples) != list(range(SAMPLES)):
        raise FitError(f"expected samples 0 to {SAMPLES - 1}, found {len(samples)}")
    times = numpy.array([samples[index][0] for index in range(SAMPLES)])
    values = numpy.array([samples[index][1] for index in range(SAMPLES)])
    return tone, times, values


def fit_amplitude(times, values, frequency):
    # fit offset, cosine and sine at the known frequency
    phase = 2 * math.pi * frequency * times
    basis = numpy.column_stack([numpy.ones_like(times), numpy.cos(phase), numpy.sin(phase)])
    coefficients, _, rank, _ = numpy.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise FitError("the sample times do not resolve the tone")
    return math.hypot(coefficients[1], coefficients[2])


def rejection_db(tone_peak, held_peak):
    if held_peak <= 0:
        raise FitError("no tone found in the held values")
    return 20 * math.log10(tone_peak / held_peak)


def main(arguments):
    folder = Path(arguments[1]) if len(arguments) > 1 else Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    if not log.is_file():
        raise FitError(f"missing {log}")
    print(f"reading {log}")
    (tone_peak, frequency), times, values = read_log(log.read_text())
    held_peak = fit_amplitude(times, values, frequency)
    print(f"held tone {held_peak * 1e3:.4f} mV peak against {tone_peak * 1e3:.4f} mV on vdd")
    print(f"rejection_db = {rejection_db(tone_peak, held_peak):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FitError, KeyError, OSError) as error:
        print(f"psrr fit failed: {error}", file=sys.stderr)
        sys.exit(1)
