import math
import os
import sys

import numpy as np

TONE_HZ = 1e9
STATES = ("enabled", "disabled")
OUTPUTS = ("outp", "outm")
HEADER = ["time", "v(outp)", "v(outm)"]
LEAST_PERIODS = 4
LEAST_POINTS_PER_PERIOD = 16

# wrdata prints nine digits, so the steps between time stamps near 10 ns
# on a 5 ps grid are off by up to 1e-16 s, some 2e-5 of the step
STEP_TOLERANCE = 1e-3
COHERENCE = 1e-4


class DataError(Exception):
    pass


def read(path):
    """Time and the outputs from a wrdata file of the deck, with its header line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: no data ({error.strerror})") from None
    if not lines or lines[0].split() != HEADER:
        raise DataError(f"{path}: the first line is no header {' '.join(HEADER)}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if not rows or any(len(row) != len(HEADER) for row in rows):
        raise DataError(f"{path}: rows of {len(HEADER)} values expected")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is no finite number")
    time, outp, outm = data.T
    return time, {"outp": outp, "outm": outm}


def whole_periods(time, frequency=TONE_HZ):
    """The count of samples that make whole periods of the tone, and that count of periods.

    A record on a uniform grid either spans whole periods from its first to its last sample
    (linearize writes both ends, and the last is dropped) or one step short of them.
    """
    if len(time) < 2:
        raise DataError("fewer than two samples")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > STEP_TOLERANCE * step:
        raise DataError("the time steps are not uniform and rising")
    if step * frequency * LEAST_POINTS_PER_PERIOD > 1 + 1e-9:
        raise DataError(f"a step of {step:g} s gives fewer than {LEAST_POINTS_PER_PERIOD} points a period")
    for samples in (len(time) - 1, len(time)):
        periods = samples * step * frequency
        if abs(periods - round(periods)) <= COHERENCE:
            if round(periods) < LEAST_PERIODS:
                raise DataError(f"{round(periods)} periods, fewer than {LEAST_PERIODS}")
            return samples, round(periods)
    raise DataError(f"{(len(time) - 1) * step * frequency:.6g} periods from the first to the last sample, "
                    "no whole number")


def tone(time, wave, frequency=TONE_HZ):
    """Amplitude and phase in degrees of the tone bin as a cosine from time zero, and the
    amplitude of the largest other bin but the mean."""
    samples, periods = whole_periods(time, frequency)
    values = np.fft.rfft(wave[:samples]) / samples
    amplitudes = 2 * np.abs(values)
    phase = math.degrees(np.angle(values[periods]) - 2 * math.pi * frequency * time[0])
    rival = np.delete(amplitudes, [0, periods]).max(initial=0)
    return float(amplitudes[periods]), (phase + 180) % 360 - 180, float(rival)


def isolation(folder):
    """Enabled minus disabled amplitude of the tone bin at each output, in dB."""
    amplitudes = {}
    for state in STATES:
        path = os.path.join(folder, f"{state}.txt")
        time, waves = read(path)
        for output in OUTPUTS:
            try:
                amplitude, _, rival = tone(time, waves[output])
            except DataError as error:
                raise DataError(f"{path}: {error}") from None
            if state == "enabled" and rival >= amplitude:
                raise DataError(f"{path}: the tone bin is not the largest at {output}, so no 1 GHz tone")
            if amplitude == 0:
                raise DataError(f"{path}: no tone at {output}")
            amplitudes[state, output] = amplitude
    return {output: 20 * math.log10(amplitudes["enabled", output] / amplitudes["disabled", output])
            for output in OUTPUTS}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("fft.py: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        figures = isolation(folder)
    except DataError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    for output in OUTPUTS:
        print(f"{output}_db = {figures[output]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
