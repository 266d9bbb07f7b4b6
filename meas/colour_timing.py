import numpy as np

from meas.data import read_table

COLUMNS = ("time_us", "vsync", "xf", "pol", "set_red", "set_green", "set_blue", "light_red", "light_green",
           "light_blue")
TRACES = (("vsync", "vsync", "black"), ("xf", "xf", "black"), ("pol", "pol", "black"),
          ("set_red", "set red", "tab:red"), ("set_green", "set green", "tab:green"),
          ("set_blue", "set blue", "tab:blue"), ("light_red", "light red", "tab:red"),
          ("light_green", "light green", "tab:green"), ("light_blue", "light blue", "tab:blue"))


def read_timing(path):
    """The logic bench's table of the six field-sequential sub-frames: one row at each change, levels 0 or 1."""
    table = read_table(path, COLUMNS)
    if not np.all(np.diff(table["time_us"]) > 0):
        raise ValueError(f"{path}: the times do not rise")
    for name in COLUMNS[1:]:
        if not np.all(np.isin(table[name], (0, 1))):
            raise ValueError(f"{path}: {name} is not 0 or 1 throughout")
    if np.count_nonzero(np.diff(table["vsync"]) > 0) < 6:
        raise ValueError(f"{path}: fewer than six vsyncs")
    return table


def draw_timing(table, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    first = float(table["time_us"][np.argmax(table["vsync"] > 0)])
    windows = ((table["time_us"][0], table["time_us"][-1], 1e-3, "ms"), (first - 0.5, first + 17.0, 1.0, "us"))
    figure, panels = pyplot.subplots(1, 2, figsize=(10, 4.2), gridspec_kw={"width_ratios": [3, 1.4]})
    for axes, (start, end, scale, unit) in zip(panels, windows):
        time = np.append(table["time_us"], end)
        for index, (name, label, colour) in enumerate(TRACES):
            base = 1.5 * (len(TRACES) - 1 - index)
            level = np.append(table[name], table[name][-1])
            axes.step(time * scale, base + level, where="post", color=colour, linewidth=1)
        axes.set_xlim(start * scale, end * scale)
        axes.set_yticks([1.5 * (len(TRACES) - 1 - index) + 0.5 for index in range(len(TRACES))])
        axes.set_yticklabels([label for _, label, _ in TRACES])
        axes.set_xlabel(f"time ({unit})")
        axes.grid(axis="x", alpha=0.3)
    panels[0].set_title(title)
    panels[1].set_title("first transfer start")
    panels[1].set_yticklabels([])
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path
