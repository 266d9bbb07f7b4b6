import numpy as np

from meas.data import read_table, report, run_dir, worst_signed

SEGMENTS = 4
IDEAL = np.array([1 / 8, 1 / 4, 1 / 2])
COLUMNS = ["seg", "bit", "vlo", "vhi", "vdac"]


def weight_errors(table):
    """Each bit's weight against its ideal, in percent, a row a segment: (vdac with the bit - vdac
    with none) over the segment's span."""
    seg = np.asarray(table["seg"], dtype=float)
    bit = np.asarray(table["bit"], dtype=float)
    expected_seg = np.repeat(np.arange(SEGMENTS), len(IDEAL) + 1)
    expected_bit = np.tile(np.arange(len(IDEAL) + 1), SEGMENTS)
    if not (np.array_equal(seg, expected_seg) and np.array_equal(bit, expected_bit)):
        raise ValueError("the table does not hold every segment and bit in order")
    shape = (SEGMENTS, len(IDEAL) + 1)
    vlo = np.asarray(table["vlo"]).reshape(shape)
    vhi = np.asarray(table["vhi"]).reshape(shape)
    vdac = np.asarray(table["vdac"]).reshape(shape)
    span = vhi[:, 1:] - vlo[:, 1:]
    if np.any(span <= 0.1):
        raise ValueError("a segment's span is not positive")
    weights = (vdac[:, 1:] - vdac[:, :1]) / span
    return (weights / IDEAL - 1) * 100, (vdac[:, 0] - vlo[:, 0]) * 1e3


def dac_weight_figures(table):
    errors, reset_offset = weight_errors(table)
    figures = {"weight_error_max_pct": float(np.max(np.abs(errors)))}
    for index, name in enumerate(("b0", "b1", "b2")):
        figures[f"{name}_error_pct"] = worst_signed(errors[:, index])
        figures[f"{name}_error_mean_pct"] = float(np.mean(errors[:, index]))
    figures["reset_offset_max_mv"] = worst_signed(reset_offset)
    return figures


def main():
    table = read_table(run_dir() / "dac_weights.txt", COLUMNS)
    for name, value in dac_weight_figures(table).items():
        report(name, value)


if __name__ == "__main__":
    main()
