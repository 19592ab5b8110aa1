#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff report, with a list of what was drawn."""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
SIZE = (6.4, 3.6)
DPI = 100


class Broken(Exception):
    pass


def read_figures(report):
    path = report / "spec" / "values.csv"
    if not path.is_file():
        raise Broken(f"{path}: no such file")
    figures = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise Broken(f"{path}: not a signoff values table")
        for line in reader:
            if len(line) != 5:
                raise Broken(f"{path}: line {reader.line_num} has {len(line)} fields")
            corner = line[1].replace(",", " ").split()[0] if line[1].strip() else ""
            figures.setdefault(line[0], {}).setdefault(corner, []).append(line[2])
    return figures


def read_table(path, columns):
    """wrdata output: a scale and a value column for each vector, scales repeated."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise Broken(f"{path}: line {number} is not numbers")
            if len(values) != 2 * columns or any(not math.isfinite(value) for value in values):
                raise Broken(f"{path}: line {number} has {len(values)} fields, expected {2 * columns}")
            rows.append([values[0]] + values[1::2])
    if len(rows) < 3:
        raise Broken(f"{path}: fewer than 3 rows")
    return rows


class Plots:
    def __init__(self, report, folder):
        self.report = report
        self.folder = folder
        self.figures = read_figures(report)
        self.lines = []

    def runs(self, bench):
        """Run folders of a deck bench by corner; a bench that no run made is a broken report."""
        base = self.report / "spec" / bench
        found = {corner: base / corner for corner in CORNERS if (base / corner / "run.sp").is_file()}
        if not found:
            raise Broken(f"{base}: no run folder with a run.sp")
        return found

    def data(self, bench, name, row):
        """The file NAME of each corner's run, where the deck writes it and the run gave its row.

        Returns the files by corner and the reasons for the corners left out. A run whose deck
        has no wrdata for NAME was made before the line was added and is left out; a run that
        gave its figure but holds no file is a broken report.
        """
        files, skipped = {}, []
        for corner, run in self.runs(bench).items():
            deck = (run / "run.sp").read_text()
            if not re.search(rf"^\s*wrdata\s+{re.escape(name)}\s", deck, re.M):
                skipped.append((corner, f"the deck of this run writes no {name}"))
                continue
            if corner not in self.figures.get(row, {}):
                skipped.append((corner, f"the report holds no {row} figure for it"))
                continue
            path = run / name
            if not path.is_file():
                raise Broken(f"{path}: no such file, though the run gave its {row} figure")
            files[corner] = path
        return files, skipped

    def not_written(self, bench, name):
        """Why no run of a bench wrote NAME: an older deck, or a deck that never writes it."""
        deck = ROOT / "benches" / f"{bench}.sp"
        if deck.is_file() and re.search(rf"^\s*wrdata\s+{re.escape(name)}\s", deck.read_text(), re.M):
            return (f"the {bench} runs of this report are older than the wrdata line that writes {name} "
                    f"in benches/{bench}.sp, so the next CI run gives this plot")
        return f"benches/{bench}.sp writes no {name}"

    def none_read(self, bench, name, skipped):
        """Why no file NAME was read: every run left out for a reason of its own, or an older deck."""
        if skipped and not any(why.startswith("the deck of this run writes no") for _, why in skipped):
            return "no run could be read: " + "; ".join(f"the {corner} run: {why}" for corner, why in skipped)
        return self.not_written(bench, name)

    def made(self, name, caption):
        path = self.folder / f"{name}.png"
        plt.savefig(path)
        plt.close("all")
        self.lines.append(f"made\t{name}\t{path.name}\t{caption}")

    def missing(self, name, reason):
        self.lines.append(f"missing\t{name}\t\t{reason}")

    def skipped(self, name, skipped):
        for which, reason in skipped:
            which = which if which.startswith("sample") else f"the {which} run"
            self.lines.append(f"skipped\t{name}\t{which}\t{reason}")

    def vref_tc(self):
        files, skipped = {}, []
        for table in ("tc_cold.dat", "tc_hot.dat"):
            part, left = self.data("tc", table, "tc")
            for corner, path in part.items():
                files.setdefault(corner, []).append(path)
            skipped += [item for item in left if item not in skipped]
        files = {corner: paths for corner, paths in files.items() if len(paths) == 2}
        self.skipped("vref_tc", skipped)
        if not files:
            self.missing("vref_tc", "no tc run of this report gave its figure with both sweeps")
            return
        figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
        for corner, paths in files.items():
            points = sorted({row[0]: row[1] for path in paths for row in read_table(path, 1)}.items())
            temperature = [t for t, _ in points]
            vref = [1000 * v for _, v in points]
            middle = sum(vref) / len(vref)
            left.plot(temperature, vref, marker="o", markersize=2, color=COLOURS[corner], label=corner)
            right.plot(temperature, [v - middle for v in vref], marker="o", markersize=2, color=COLOURS[corner])
        left.set_ylabel("VREF (mV)")
        right.set_ylabel("VREF less its mean (mV)")
        for axes in (left, right):
            axes.set_xlabel("temperature (C)")
            axes.grid(True, linewidth=0.3)
        left.legend(fontsize=8)
        figure.tight_layout()
        self.made("vref_tc", f"VREF against temperature after calibration, code held, at {', '.join(files)} (tc bench, tc_cold.dat and tc_hot.dat)")

    def psrr(self):
        files, skipped = self.data("psrr", "psrr.dat", "psrr_1k")
        self.skipped("psrr", skipped)
        if not files:
            self.missing("psrr", self.none_read("psrr", "psrr.dat", skipped))
            return
        figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
        for corner, path in files.items():
            rows = read_table(path, 1)
            axes.semilogx([row[0] for row in rows], [row[1] for row in rows], color=COLOURS[corner], label=corner)
        axes.plot([1e3], [50], "kv", label="row, 50 dB at 1 kHz")
        axes.plot([1e5], [30], "k^", fillstyle="none", label="stretch, 30 dB at 100 kHz")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("VREF supply rejection (dB)")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        self.made("psrr", f"VREF supply rejection against frequency after calibration at {', '.join(files)} (psrr bench, psrr.dat)")

    def noise(self):
        files, skipped = self.data("noise", "noise.dat", "noise_10k")
        if not files:
            decks = [(run / "run.sp").read_text() for run in self.runs("noise").values()]
            single = all(re.search(r"^\s*noise\s.*\blin\s+1\s", deck, re.M) for deck in decks)
            reason = ("the noise bench computes the density at 10 kHz alone (noise ... lin 1 10k 10k), so no run "
                      "holds a spectrum, and a sweep would change the bench's analysis") if single else \
                     "no noise run of this report wrote noise.dat"
            self.missing("noise", reason)
            return
        self.skipped("noise", skipped)
        figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
        for corner, path in files.items():
            rows = read_table(path, 1)
            axes.loglog([row[0] for row in rows], [1e6 * row[1] for row in rows], color=COLOURS[corner], label=corner)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("VREF noise (uV/rtHz)")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        self.made("noise", f"VREF noise density at {', '.join(files)} (noise bench, noise.dat)")

    def powerup(self):
        files, skipped = self.data("powerup", "powerup.dat", "vref")
        self.skipped("powerup", skipped)
        if not files:
            self.missing("powerup", self.not_written("powerup", "powerup.dat"))
            return
        figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6), dpi=DPI)
        for corner, path in files.items():
            rows = read_table(path, 12)
            time = [1e6 * row[0] for row in rows]
            colour = COLOURS[corner]
            top.plot(time, [row[6] for row in rows], color=colour, label=corner)
            # the code as the deck reads it: each bit high above 0.6 V, bit 5 of weight -32
            code = [sum(1 << bit for bit in range(5) if row[7 + bit] > 0.6) - 32 * (row[12] > 0.6) for row in rows]
            middle.step(time, code, where="post", color=colour)
            logic = [row[2] for row in rows]
            bottom.plot(time, [row[4] / level if level > 0.1 else 0 for row, level in zip(rows, logic)], color=colour)
            bottom.plot(time, [row[3] / level if level > 0.1 else 0 for row, level in zip(rows, logic)], color=colour, linestyle=":")
        top.set_ylabel("VREF (V)")
        top.set_ylim(0, 1.2)
        top.legend(fontsize=8)
        middle.set_ylabel("TRIM code")
        middle.yaxis.set_major_locator(MaxNLocator(integer=True))
        bottom.set_ylabel("CAL_DONE (solid)\nbg_ok (dotted)")
        bottom.set_ylim(-0.1, 1.1)
        bottom.set_xlabel("time (us)")
        for axes in (top, middle, bottom):
            axes.grid(True, linewidth=0.3)
        figure.tight_layout()
        self.made("powerup", f"power-up with the logic through d_cosim at {', '.join(files)}: VREF, the trim code and CAL_DONE (powerup bench, powerup.dat)")

    def spread(self):
        base = self.report / "spec" / "spread"
        runs = sorted((int(match.group(1)), path) for path in base.glob("typical_sample_*")
                      if (match := re.fullmatch(r"typical_sample_(\d+)", path.name)))
        if not runs:
            raise Broken(f"{base}: no typical_sample_N run folder")
        samples, skipped = [], []
        for number, run in runs:
            log = run / "run.log"
            if not log.is_file():
                raise Broken(f"{log}: no such file")
            text = log.read_text(errors="replace")
            values = {}
            for name in ("raw_mv", "vref_mv"):
                found = re.findall(rf"^{name} = (\S+)$", text, re.M)
                if len(found) == 1:
                    try:
                        values[name] = float(found[0])
                    except ValueError:
                        raise Broken(f"{log}: {name} = {found[0]} is not a number")
            if len(values) == 2:
                samples.append((number, values["raw_mv"], values["vref_mv"]))
            else:
                skipped.append((f"sample {number}", "its run printed no raw_mv and vref_mv (see the items under the table of rows)"))
        self.skipped("spread", skipped)
        if len(samples) < 2:
            raise Broken(f"{base}: fewer than 2 samples printed raw_mv and vref_mv")
        figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
        numbers = [sample[0] for sample in samples]
        for index, label, marker in ((1, "before calibration (59 us)", "o"), (2, "after calibration (139 us)", "s")):
            values = [sample[index] for sample in samples]
            mean = sum(values) / len(values)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
            axes.plot(numbers, values, marker, markersize=4, label=f"{label}, sigma {sigma:.2f} mV")
        axes.set_xlabel("mismatch sample")
        axes.set_ylabel("VREF (mV)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        self.made("spread", f"VREF of {len(samples)} mismatch samples at typical before and after the trim search, with the sigma of the samples shown (spread bench, raw_mv and vref_mv of each run.log)")

    def compliance(self):
        files, skipped = self.data("compliance", "compliance.dat", "sink0_compliance")
        self.skipped("compliance", skipped)
        if not files:
            self.missing("compliance", self.not_written("compliance", "compliance.dat"))
            return
        names = ("IBN0", "IBN1", "IBN2", "IBN3", "IBP0", "IBP1")
        figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
        for corner, path in files.items():
            low, start, high, stop = self.ramp(path.parent / "run.sp")
            rows = [row for row in read_table(path, 6) if start <= row[0] <= stop]
            if len(rows) < 3:
                raise Broken(f"{path}: fewer than 3 rows in the ramp from {start} to {stop} s")
            voltage = [low + (high - low) * (row[0] - start) / (stop - start) for row in rows]
            middle = min(rows, key=lambda row: abs(row[0] - (start + stop) / 2))
            for column, name in enumerate(names, 1):
                current = [1e6 * abs(row[column]) for row in rows]
                left.plot(voltage, current, label=name if len(files) == 1 else f"{name} {corner}")
                right.plot(voltage, [100 * (abs(row[column]) / abs(middle[column]) - 1) for row in rows])
        for limit in (-1, 1):
            right.axhline(limit, color="k", linewidth=0.6, linestyle="--")
        left.set_ylabel("output current (uA)")
        right.set_ylabel("against mid-compliance (%)")
        for axes in (left, right):
            axes.set_xlabel("output voltage (V)")
            axes.grid(True, linewidth=0.3)
        left.legend(fontsize=7)
        figure.tight_layout()
        self.made("compliance", f"bias outputs against output voltage at {', '.join(files)} (compliance bench, compliance.dat)")

    @staticmethod
    def ramp(deck):
        """The output ramp of the compliance deck as run: from (start, low) to (stop, high)."""
        text = deck.read_text()
        supply = re.search(r"^\.param vdd=(\S+)$", text, re.M)
        source = re.search(r"^vout out 0 pwl\(0 (\S+) (\S+) \S+ (\S+) \{vdd-(\S+)\}\)$", text, re.M)
        if not supply or not source:
            raise Broken(f"{deck}: no .param vdd or vout ramp in the form pwl(0 LOW START LOW STOP {{vdd-DROP}})")
        scale = {"u": 1e-6, "m": 1e-3, "n": 1e-9}
        def seconds(word):
            return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)
        low, start, stop, drop = source.groups()
        return float(low), seconds(start), float(supply.group(1)) - float(drop), seconds(stop)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet_plots.py REPORT PLOTS LIST")
    report, folder, listing = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        plots = Plots(report, folder)
        for draw in (plots.vref_tc, plots.psrr, plots.noise, plots.powerup, plots.spread, plots.compliance):
            draw()
    except (Broken, OSError) as error:
        sys.exit(f"datasheet_plots: {error}")
    listing.write_text("\n".join(plots.lines) + "\n")


if __name__ == "__main__":
    main()
