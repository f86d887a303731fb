# ---------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run and the records
# ---------------------------------------------------------------------------
# Usage: python3 doc/plots.py [RUN]
#
# RUN is the folder of a whole `signoff run signoff/ascrel.toml` (default
# build/signoff/ascrel). Its per-corner run folders hold the gain word table,
# the trim search and the wake-up waveform. THD against amplitude comes from
# doc/records/thd_amplitude.csv, written by `make records` on the models.
# Every plot names the run that made it in its title line. The layout
# pictures are drawn by layout/draw_pictures.py.

import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SIZE    = (6.0, 3.6)
DPI     = 100


def fail(text):
    sys.exit("plots.py: " + text)


def read_columns(path, count):
    if not os.path.exists(path):
        fail("missing " + path)
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) < count:
                fail("short line in " + path + ": " + line.strip())
            rows.append([float(value) for value in fields[:count]])
    if not rows:
        fail("no data in " + path)
    return rows


def read_figures(path):
    if not os.path.exists(path):
        fail("missing " + path)
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^([a-z0-9_]+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        fail("no " + name + " in " + path)
    return figures[name]


def save(axes, title, name):
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.figure.tight_layout()
    axes.figure.savefig(os.path.join("doc", name), dpi=DPI)
    plt.close(axes.figure)
    print("wrote doc/" + name)


def ideal_db(code):
    coarse, fine = divmod(code, 8)
    xc = 0.75 * coarse
    xf = min(fine, 6) / 8.0
    return 20 * math.log10((1 + xc) / (1 - xc)) + 20 * math.log10((1 + xf) / (1 - xf))


run   = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "ascrel")
label = "signoff run signoff/ascrel.toml, " + run
spec  = os.path.join(run, "spec")

# ---------------------------------------------------------------------------
# Gain profile
# ---------------------------------------------------------------------------
rows = read_columns(os.path.join(spec, "gain", "tt", "gain_words.txt"), 2)
codes = [int(round(row[0])) for row in rows]
_, axes = plt.subplots(figsize=SIZE)
axes.plot(codes, [ideal_db(code) for code in codes], "s", fillstyle="none", label="ideal law")
axes.plot(codes, [row[1] for row in rows], "o", markersize=4, label="transistors")
axes.set_xlabel("word, 8 COARSE + FINE")
axes.set_ylabel("gain (dB)")
axes.legend(fontsize=8)
save(axes, "Gain of the 14 words, tt (" + label + ")", "gain_profile.png")

# ---------------------------------------------------------------------------
# Frequency response of the 14 words
# ---------------------------------------------------------------------------
trim_log = os.path.join(spec, "trim", "tt", "command.log")
code = int(figure_of(read_figures(trim_log), "code", trim_log))
_, axes = plt.subplots(figsize=SIZE)
for coarse in (0, 1):
    for fine in range(7):
        path = os.path.join(spec, "trim", "tt", "words_t%d_%d_%d.txt" % (code, coarse, fine))
        rows = read_columns(path, 2)
        axes.semilogx([row[0] for row in rows], [20 * math.log10(abs(row[1])) for row in rows],
                      linewidth=0.8)
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("gain (dB)")
save(axes, "14 words at trim %d, tt (%s)" % (code, label), "frequency_response.png")

# ---------------------------------------------------------------------------
# Bandwidth before and after trim
# ---------------------------------------------------------------------------
before = []
after  = []
for corner in CORNERS:
    path = os.path.join(spec, "trim", corner, "command.log")
    figures = read_figures(path)
    before.append(figure_of(figures, "untrimmed_bw_min_mhz", path))
    after.append(figure_of(figures, "bw_min_mhz", path))
_, axes = plt.subplots(figsize=SIZE)
places = range(len(CORNERS))
axes.bar([place - 0.2 for place in places], before, 0.4, label="trim 8")
axes.bar([place + 0.2 for place in places], after, 0.4, label="trim picked")
axes.axhline(10, color="black", linewidth=0.8)
axes.set_xticks(list(places))
axes.set_xticklabels(CORNERS)
axes.set_ylabel("lowest bandwidth (MHz)")
axes.legend(fontsize=8)
save(axes, "Bandwidth before and after trim (" + label + ")", "bandwidth_trim.png")

# ---------------------------------------------------------------------------
# Wake-up waveform
# ---------------------------------------------------------------------------
rows = read_columns(os.path.join(spec, "wakeup", "tt", "wakeup_out.txt"), 2)
_, axes = plt.subplots(figsize=SIZE)
axes.plot([row[0] * 1e6 for row in rows], [row[1] * 1e6 for row in rows], linewidth=0.6)
axes.axvline(1.0, color="black", linewidth=0.8)
axes.set_xlabel("time (us), PD released at 1 us")
axes.set_ylabel("differential output (uA)")
save(axes, "Wake-up at maximum gain, tt (" + label + ")", "wakeup.png")

# ---------------------------------------------------------------------------
# THD against amplitude
# ---------------------------------------------------------------------------
path = os.path.join("doc", "records", "thd_amplitude.csv")
if not os.path.exists(path):
    fail("missing " + path + " (make records)")
with open(path) as handle:
    records = list(csv.DictReader(line for line in handle if not line.startswith("#")))
if not records:
    fail("no data in " + path)
_, axes = plt.subplots(figsize=SIZE)
for trim in sorted({row["trim"] for row in records}, key=int):
    points = [row for row in records if row["trim"] == trim]
    axes.plot([float(row["amplitude_ua"]) for row in points],
              [float(row["thd_db"]) for row in points], "o-", markersize=3,
              label="trim " + trim)
axes.set_xlabel("input amplitude (uA)")
axes.set_ylabel("THD (dB)")
axes.legend(fontsize=8)
save(axes, "THD at 10 MHz, maximum gain, model at tt (make records)", "thd_amplitude.png")
