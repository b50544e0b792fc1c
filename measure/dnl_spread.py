"""Spread of the fine-code DNL over the mismatch samples of a dnl sweep."""
import math
import os
import re
import sys

from measure.common import MeasureError, read_figures

CODES = 8
SAMPLE_FOLDER = re.compile(r"^([a-z]+)_sample_([0-9]+)$")


def code_values(path):
    """The eight dnl_code_K_lsb figures that one run's post step printed."""
    figures = read_figures(path)
    values = []
    for code in range(CODES):
        name = f"dnl_code_{code}_lsb"
        if name not in figures:
            raise MeasureError(f"{path}: no {name}")
        values.append(figures[name])
    return values


def read_sweep(folder):
    """{corner: {sample: [DNL of codes 0 to 7]}} from the run folders of a dnl sweep."""
    try:
        names = sorted(os.listdir(folder))
    except OSError as error:
        raise MeasureError(f"no sweep folder: {error}") from error
    sweep = {}
    for name in names:
        match = SAMPLE_FOLDER.match(name)
        if not match:
            continue
        corner, sample = match.group(1), int(match.group(2))
        sweep.setdefault(corner, {})[sample] = code_values(os.path.join(folder, name, "post.log"))
    if not sweep:
        raise MeasureError(f"{folder}: no mismatch samples")
    return sweep


def spread(samples):
    """Worst |DNL| with its sample, one code's sigma, and the worst |mean| + 3 sigma with its code.

    One code's sigma is the rms over the codes of each code's standard deviation over the samples.
    """
    if len(samples) < 2:
        raise MeasureError("a spread needs two samples or more")
    worst_sample = max(samples, key=lambda sample: max(abs(value) for value in samples[sample]))
    worst = max(abs(value) for value in samples[worst_sample])
    count = len(samples)
    sigmas, bounds = [], []
    for code in range(CODES):
        values = [samples[sample][code] for sample in samples]
        mean = sum(values) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
        sigmas.append(sigma)
        bounds.append(abs(mean) + 3 * sigma)
    code_sigma = math.sqrt(sum(sigma ** 2 for sigma in sigmas) / CODES)
    worst_code = max(range(CODES), key=lambda code: bounds[code])
    return worst, worst_sample, code_sigma, bounds[worst_code], worst_code


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.dnl_spread SWEEP_FOLDER", file=sys.stderr)
        return 2
    try:
        sweep = read_sweep(arguments[0])
        lines = []
        for corner in sorted(sweep):
            worst, sample, sigma, bound, code = spread(sweep[corner])
            lines.append(f"{corner}: {len(sweep[corner])} samples, worst |DNL| {worst:.3f} LSB "
                         f"(sample {sample}), one code's sigma {sigma:.3f} LSB, "
                         f"largest |mean| + 3 sigma {bound:.3f} LSB (code {code})")
    except MeasureError as error:
        print(f"dnl_spread: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
