import sys

import numpy as np

from armgap import measure, post, rawfile
from armgap.trim_bench import CODES, BenchError, Setting, operating_points


def run(setting):
    """VREF at 27 C at every code, one operating point each, and the steps between them."""
    codes = list(range(CODES))
    values = operating_points(setting, "transfer", codes)
    vref = np.array([values[code] for code in codes])
    steps = np.diff(vref)
    mean = (vref[-1] - vref[0]) / (CODES - 1)
    line = vref[0] + mean * np.arange(CODES)
    with open(setting.folder / "transfer.csv", "w") as handle:
        handle.write("code,vref_v\n")
        for code, value in zip(codes, vref):
            handle.write(f"{code},{value:.7f}\n")
    return [("vref_code0_v", vref[0]),
            ("vref_code64_v", vref[64]),
            ("vref_code127_v", vref[-1]),
            ("step_mean_mv", mean * 1e3),
            ("step_min_mv", float(steps.min()) * 1e3),
            ("step_max_mv", float(steps.max()) * 1e3),
            ("dnl_steps", float(np.max(np.abs(steps / mean - 1)))),
            ("inl_steps", float(np.max(np.abs(vref - line)) / mean)),
            ("monotonic", float(np.all(steps > 0)))]


def main():
    try:
        setting = Setting.from_environment()
        figures = run(setting)
    except (BenchError, post.BenchError, measure.MeasurementError, rawfile.RawFileError, OSError) as error:
        print(f"transfer bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
