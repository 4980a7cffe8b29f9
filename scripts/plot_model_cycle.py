# ------------------------------------------------------------------------------
# plot_model_cycle.py  picture of the model's cycle record
# ------------------------------------------------------------------------------
"""Generates doc/model/model-cycle.png, storage and the model's switch state
against time, from the waveforms that make model-cycle leaves in
build/records/model-cycle-waves.txt. The picture in doc/model/ was made by
this script. It draws through ImageMagick's own vector format, since this
machine's Python has no plotting package."""

import os
import subprocess
import sys

SOURCE = os.path.join("build", "records", "model-cycle-waves.txt")
TARGET = os.path.join("doc", "model", "model-cycle.png")
FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"

WIDTH, HEIGHT = 800, 420
LEFT, RIGHT = 70, 20
STORAGE_TOP, STORAGE_BOTTOM = 30, 250
STATE_TOP, STATE_BOTTOM = 290, 370
STORAGE_RANGE = (0.85, 1.15)
STORAGE_LABELS = (0.9, 1.0, 1.1)


def read_waves(path):
    """Rows of (time, storage, state) from ngspice wrdata pairs."""
    if not os.path.isfile(path):
        sys.exit("plot_model_cycle: %s is missing, run make model-cycle first" % path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6:
                sys.exit("plot_model_cycle: %s line %d: expected 6 columns, found %d"
                         % (path, number, len(fields)))
            values = [float(field) for field in fields]
            rows.append((values[0], values[1], values[3]))
    if len(rows) < 2:
        sys.exit("plot_model_cycle: %s holds fewer than two points" % path)
    return rows


def thinned(rows, columns):
    """At most two points a pixel column, the lowest and highest, in time order."""
    end = rows[-1][0]
    buckets = {}
    for row in rows:
        column = min(columns - 1, int(row[0] / end * columns))
        buckets.setdefault(column, []).append(row)
    kept = []
    for column in sorted(buckets):
        group = buckets[column]
        for index in (1, 2):
            low = min(group, key=lambda row: row[index])
            high = max(group, key=lambda row: row[index])
            kept.extend([low, high])
    return sorted(set(kept))


def scale(value, low, high, top, bottom):
    value = min(max(value, low), high)
    return bottom - (value - low) / (high - low) * (bottom - top)


def drawing(rows):
    end = rows[-1][0]
    span = WIDTH - LEFT - RIGHT
    points = thinned(rows, span)

    def x(time):
        return LEFT + time / end * span

    lines = ["viewbox 0 0 %d %d" % (WIDTH, HEIGHT),
             "fill white rectangle 0,0 %d,%d" % (WIDTH, HEIGHT),
             "font-size 12"]

    # frames and grid
    lines.append("fill none stroke #c0c0c0 stroke-width 1")
    low, high = STORAGE_RANGE
    level = low
    while level <= high + 1e-9:
        y = scale(level, low, high, STORAGE_TOP, STORAGE_BOTTOM)
        lines.append("line %d,%.1f %d,%.1f" % (LEFT, y, WIDTH - RIGHT, y))
        level += 0.05
    step = 20.0 if end > 100 else 10.0
    tick = 0.0
    while tick <= end:
        lines.append("line %.1f,%d %.1f,%d" % (x(tick), STORAGE_TOP, x(tick), STATE_BOTTOM))
        tick += step
    lines.append("stroke black")
    for top, bottom in ((STORAGE_TOP, STORAGE_BOTTOM), (STATE_TOP, STATE_BOTTOM)):
        lines.append("rectangle %d,%d %d,%d" % (LEFT, top, WIDTH - RIGHT, bottom))

    # traces
    storage = " ".join("%.1f,%.1f" % (x(time), scale(value, low, high, STORAGE_TOP, STORAGE_BOTTOM))
                       for time, value, _ in points)
    state = " ".join("%.1f,%.1f" % (x(time), scale(value, 0.0, 1.0, STATE_TOP, STATE_BOTTOM))
                     for time, _, value in points)
    lines.append("stroke #1f4e9c stroke-width 1.5 polyline " + storage)
    lines.append("stroke #b03a2e stroke-width 1.5 polyline " + state)

    # labels
    lines.append("stroke none fill black")
    for level in STORAGE_LABELS:
        y = scale(level, low, high, STORAGE_TOP, STORAGE_BOTTOM)
        lines.append("text %d,%.1f '%.1f'" % (LEFT - 30, y + 4, level))
    lines.append("text %d,%d '0'" % (LEFT - 14, STATE_BOTTOM + 4))
    lines.append("text %d,%d '1'" % (LEFT - 14, STATE_TOP + 4))
    tick = 0.0
    while tick <= end:
        lines.append("text %.1f,%d '%g'" % (x(tick) - 6, STATE_BOTTOM + 18, tick))
        tick += step
    lines.append("text %d,%d 'storage (V)'" % (LEFT + 6, STORAGE_TOP - 10))
    lines.append("text %d,%d 'switch state, 1 on'" % (LEFT + 6, STATE_TOP - 8))
    lines.append("text %d,%d 'time (s)'" % (WIDTH // 2 - 20, HEIGHT - 10))
    lines.append("text %d,%d 'behavioural model, not transistors: tt, 27 C, 10 uF store, 50 nA stack'"
                 % (WIDTH - RIGHT - 470, STORAGE_TOP - 10))
    return "\n".join(lines) + "\n"


def main():
    rows = read_waves(SOURCE)
    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    vector = os.path.join("build", "records", "model-cycle.mvg")
    with open(vector, "w") as handle:
        handle.write(drawing(rows))
    command = ["magick", "-font", FONT, "mvg:" + vector, "-strip", TARGET]
    try:
        subprocess.run(command, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        sys.exit("plot_model_cycle: ImageMagick failed: %s" % error)
    print("plot_model_cycle: wrote %s" % TARGET)


if __name__ == "__main__":
    main()
