"""Writes doc/datasheet.rst and its plots from the last signoff runs in build/signoff.

    python3 doc/make_datasheet.py [build/signoff] [doc]

Run it after `make test`. Every input must be there: a missing report, log or figure stops it with an error.
"""

import csv
import datetime
import json
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
CORNER_WORDS = {
    "tt": "tt, 1.8 V, 27 C",
    "ss": "ss, 1.62 V, -40 C",
    "ff": "ff, 1.98 V, 85 C",
}

# where each bench's figures come from
SOURCE = {
    "bank": "extracted",
    "critical_row": "extracted",
    "cell": "extracted",
    "latch_hold": "schematic",
    "segment": "extracted",
    "model": "model",
    "logic": "model",
    "flow": "extracted",
}
SOURCE_WORDS = {
    "extracted": "transistors, with the drawn ml_segment and tcam_cell extracted (capacitance) and the other blocks "
    "on their schematics with estimated wire loads; for the flow, the routed standard-cell layout",
    "schematic": "transistors, every block on its schematic with estimated wire loads",
    "model": "the Python model (tcam/model.py) fitted at that corner, or for the logic, the RTL against a "
    "behavioural bank",
}

# supply groups of the bank bench, as printed by tcam.bank_measure
ENERGY_GROUPS = (
    (("phase",), "phase distribution, replicas, latch clocks"),
    (("sl",), "search lines, drivers, g nodes"),
    (("ml",), "match lines, keepers, segment sense"),
    (("ws", "stage"), "word sense, stage gates, stage timer"),
    (("periph", "cell"), "code driver, word and bit lines, latches, SRAM"),
)


class MissingInput(RuntimeError):
    pass


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MissingInput(f"missing input: {path}")
    return path


def read_report(folder):
    report = json.loads(need(folder / "report.json").read_text())
    for key in ("verdict", "version", "figures"):
        if key not in report:
            raise MissingInput(f"{folder / 'report.json'} has no {key}")
    stamp = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    report["stamp"] = stamp.strftime("%Y-%m-%d %H:%M UTC")
    return report


def read_values(folder):
    """Row figures of a run as {row: {corner: [values]}}; mismatch samples collect under their corner."""
    values = {}
    with need(folder / "spec" / "values.csv").open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MissingInput(f"{folder / 'spec' / 'values.csv'} lacks its header")
        for line in reader:
            corner = line["where"].split()[0]
            try:
                value = float(line["value"])
            except ValueError as error:
                raise MissingInput(f"unreadable value in values.csv: {line}") from error
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise MissingInput(f"{folder / 'spec' / 'values.csv'} holds no figure")
    return values


def read_figures(log):
    """Every 'name = number' line of a bench's log."""
    figures = {}
    for line in need(log).read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def worst(values, limit):
    """The value that lies nearest its limit, or past it."""
    if "max" in limit:
        return max(values)
    if "min" in limit:
        return min(values)
    return max(values)


def limit_words(limit):
    parts = []
    if "min" in limit:
        parts.append(f"at least {limit['min']:g}")
    if "max" in limit:
        parts.append(f"at most {limit['max']:g}")
    return ", ".join(parts) or "printed"


def meets(value, limit):
    return ("min" not in limit or value >= limit["min"]) and ("max" not in limit or value <= limit["max"])


def pending_rows(path):
    rows = {}
    for line in need(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


# plots

def finite(values):
    return [float("nan") if value is None else value for value in values]


def delay_text(value):
    return "holds" if value is None else f"{value:.2f}"


def plot_delay(models, png):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    for axis, position, title in zip(axes, ("segment0", "stage2"), ("segment 0", "stage-2 segment")):
        for corner in CORNERS:
            delays = models[corner]["delays_ns"][position]
            codes = list(range(len(delays["model"])))
            axis.plot(codes, finite(delays["model"]), "-", color=colours[corner], label=f"{corner} model")
            compared = models[corner]["compared_codes"]
            measured = [delays["transistor"][code] for code in compared]
            axis.plot(compared, finite(measured), "o", color=colours[corner], label=f"{corner} transistors")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("keeper code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("single-mismatch evaluation (ns)")
    axes[1].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def plot_droop(model, png):
    figure, axis = plt.subplots(figsize=(5, 3))
    droop = model["droop"]
    start = droop["time_ns"][0]
    axis.plot([t - start for t in droop["time_ns"]], [(droop["ml_v"][0] - v) * 1e3 for v in droop["ml_v"]],
              color="tab:purple")
    axis.set_xlabel("time after precharge ends (ns)")
    axis.set_ylabel("all-match ml droop (mV)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def plot_energy(groups, png):
    figure, axis = plt.subplots(figsize=(6, 2.8))
    names = [words for _, words in ENERGY_GROUPS]
    axis.barh(names, groups, color="tab:orange")
    axis.invert_yaxis()
    axis.set_xlabel("energy per search at tt (pJ)")
    axis.tick_params(axis="y", labelsize=8)
    axis.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def plot_corners(banks, png):
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    time = [banks[c]["search_time_ns"] for c in CORNERS]
    energy = [banks[c]["energy_fj_per_bit"] for c in CORNERS]
    axes[0].bar(CORNERS, time, color="tab:blue")
    axes[0].axhline(4, color="k", linestyle="--", linewidth=1)
    axes[0].set_ylabel("search time (ns)")
    axes[1].bar(CORNERS, energy, color="tab:orange")
    axes[1].axhline(40, color="k", linestyle="--", linewidth=1)
    axes[1].set_ylabel("search energy (fJ/bit)")
    for axis in axes:
        axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


# document

def row_source(figure):
    bench = figure.split(".")[0]
    if bench not in SOURCE:
        raise MissingInput(f"no source known for the figure {figure}")
    return SOURCE[bench]


def specification_table(specs, values, pending):
    rows = []
    for spec in specs:
        name = spec["name"]
        corners = spec.get("corners", list(CORNERS))
        cells = []
        key = f"tcam:spec:{name}"
        found = values.get(name, {})
        states = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            if corner not in found:
                raise MissingInput(f"row {name} has no value at {corner}")
            value = worst(found[corner], spec)
            cells.append(number(value))
            states.append(meets(value, spec))
        if "min" not in spec and "max" not in spec:
            status = "printed"
        elif spec.get("stretch"):
            status = "stretch, met" if all(states) else "stretch, not met"
        elif all(states):
            status = "met"
        elif key in pending:
            status = "not met, pending"
        else:
            status = "not met"
        rows.append([spec.get("about", name), limit_words(spec), spec.get("unit", ""), *cells, status,
                     row_source(spec["figure"])])
    return rows


def main(argv):
    signoff = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    out = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    bank_folder = signoff / "tcam"
    segment_folder = signoff / "ml_segment"

    limits = tomllib.loads(need(ROOT / "signoff" / "tcam.limits.toml").read_text())
    own_rows = tomllib.loads(need(ROOT / "signoff" / "tcam.toml").read_text()).get("spec", [])
    segment_limits = tomllib.loads(need(ROOT / "signoff" / "ml_segment.limits.toml").read_text())
    report = read_report(bank_folder)
    segment_report = read_report(segment_folder)
    values = read_values(bank_folder)
    segment_values = read_values(segment_folder)
    pending = pending_rows(ROOT / "signoff" / "pending")

    banks = {c: read_figures(bank_folder / "spec" / "bank" / c / "post.log") for c in CORNERS}
    models = {c: json.loads(need(bank_folder / "spec" / "model" / c / "model.json").read_text()) for c in CORNERS}
    for corner, figures in banks.items():
        names = [f"energy_{key}_pj" for keys, _ in ENERGY_GROUPS for key in keys]
        for name in ["search_time_ns", "energy_fj_per_bit"] + names:
            if name not in figures:
                raise MissingInput(f"bank log at {corner} has no {name}")
    for name in ("ml_segment.area_um2", "tcam_cell.area_um2", "ml_segment.wiring_fF"):
        if name not in segment_report["figures"]:
            raise MissingInput(f"ml_segment report has no {name}")

    plot_delay(models, out / "datasheet_delay.png")
    plot_droop(models["ff"], out / "datasheet_droop.png")
    groups = [sum(banks["tt"][f"energy_{key}_pj"] for key in keys) for keys, _ in ENERGY_GROUPS]
    plot_energy(groups, out / "datasheet_energy.png")
    plot_corners(banks, out / "datasheet_corners.png")

    bank_run = (f"``signoff run signoff/tcam.toml`` of {report['stamp']} (signoff {report['version']}, verdict "
                f"{report['verdict']})")
    segment_run = (f"``signoff run signoff/ml_segment.toml`` of {segment_report['stamp']} (verdict "
                   f"{segment_report['verdict']})")

    spec_rows = specification_table(limits["spec"], values, pending)
    own_spec_rows = specification_table(own_rows, values, pending)
    segment_rows = []
    for spec in segment_limits["spec"]:
        found = segment_values.get(spec["name"], {})
        cells = [number(worst(found[c], spec)) if c in found else "" for c in CORNERS]
        segment_rows.append([spec.get("about", spec["name"]), limit_words(spec), spec.get("unit", ""), *cells,
                             "met" if all(meets(worst(v, spec), spec) for v in found.values()) and found
                             else "not met", "extracted"])

    ff_model = models["ff"]["parameters"]
    for name in ("leakage_na", "supply_coupling", "droop_mv"):
        if name not in ff_model:
            raise MissingInput(f"the model at ff has no {name}")
    used_tags = {row[-1] for row in spec_rows + own_spec_rows + segment_rows} | {"model", "extracted"}
    energy_rows = [[words, f"{energy:.2f}"] for (_, words), energy in zip(ENERGY_GROUPS, groups)]
    energy_rows.append(["total", f"{banks['tt']['energy_fj_per_bit'] * 256 / 1000:.2f}"])

    delay_rows = []
    for corner in CORNERS:
        delays = models[corner]["delays_ns"]
        for code in models[corner]["compared_codes"]:
            delay_rows.append([corner, str(code)] + [delay_text(delays[position][side][code])
                                                     for position in ("segment0", "stage2")
                                                     for side in ("model", "transistor")])

    open_rows = [[key, reason] for key, reason in pending.items()]

    text = f"""..
   Generated by doc/make_datasheet.py from the last signoff runs in build/signoff. Edit the generator, not this file.

osa-ternary-lookup datasheet
============================

osa-ternary-lookup is a 16-word by 16-trit ternary CAM bank in SKY130 for a 1.8 V supply (1.62 to 1.98 V, -40 to
85 C) and a 100 MHz clock. A search compares a 16-bit key and care mask with every stored word in one cycle and
returns one match flag per word. Each cell is a 16T NOR-type ternary cell, each 4-trit match-line segment has a
keeper of three binary-weighted legs trimmed by a start-up calibration, and segments 1 to 3 of a word evaluate only
after its segment 0 has matched. The trimmed code suits the supply and temperature at which the calibration ran. A
code calibrated at ss, 1.98 V and -40 C fails at ss, 1.62 V and 85 C, where a one-bit mismatch in segments 1 to 3
reads as a match, so after the supply or the temperature moves the host resets tcam_ctrl and writes the table again.

Every figure below comes from {bank_run} or from {segment_run}, and is tagged with its source:

{rst_table(["Tag", "Source"], [[tag, SOURCE_WORDS[tag]] for tag in sorted(used_tags)], [15, 85])}
Specification
-------------

Each value is the worst at that corner (over 40 mismatch samples where the row runs them). Corners are
{CORNER_WORDS['tt']}; {CORNER_WORDS['ss']}, resistors and capacitors high; {CORNER_WORDS['ff']}, low.

{rst_table(["Row", "Limit", "Unit", "tt", "ss", "ff", "Status", "Tag"], spec_rows, [34, 12, 10, 8, 8, 8, 12, 8])}
The bank's own rows, which hold the timing and margins that the design relies on:

{rst_table(["Row", "Limit", "Unit", "tt", "ss", "ff", "Status", "Tag"], own_spec_rows, [34, 12, 10, 8, 8, 8, 12, 8])}
The drawn segment's own row, from the segment bench on the extracted segment:

{rst_table(["Row", "Limit", "Unit", "tt", "ss", "ff", "Status", "Tag"], segment_rows, [34, 12, 10, 8, 8, 8, 12, 8])}
Search time and energy
----------------------

.. figure:: datasheet_corners.png

   Search time (limit 4 ns) and search energy on the half-don't-care table (limit 40 fJ/bit at tt) by corner. Bank
   bench, {bank_run}. Tag: extracted.

Energy per search at tt by supply group (bank bench, same run, tag extracted):

{rst_table(["Group", "Energy (pJ)"], energy_rows, [70, 30])}
.. figure:: datasheet_energy.png

   Energy per search at tt by supply group. Bank bench, {bank_run}. Tag: extracted.

Evaluation delay against keeper code
------------------------------------

The model predicts the single-mismatch evaluation delay from the search line at the mismatching cell to the word's
match flag, for a mismatch in segment 0 and in a stage-2 segment, whose wait is the model's own discharge of the timing
segment at the same code. Both the model and the transistor runs have the comparison devices of the other 17 rows on
that search line all conducting, the heaviest line, and a lighter line is faster. The model bench compares it with transistor runs at code 0 and at every code whose keeper
current is at most 60% of the match-transistor current.

.. figure:: datasheet_delay.png

   Single-mismatch evaluation delay against keeper code at tt, ss and ff. Lines: model (tag model). Points:
   transistors (tag extracted). Model bench, {bank_run}.

{rst_table(["Corner", "Code", "Segment 0, model (ns)", "Segment 0, transistors (ns)", "Stage 2, model (ns)",
            "Stage 2, transistors (ns)"], delay_rows)}
Droop
-----

.. figure:: datasheet_droop.png

   All-match match-line droop over evaluation at ff, predicted by the model at its trimmed code
   {models['ff']['droop']['code']} from a mean leakage of {ff_model['leakage_na']:.1f} nA, a supply coupling of
   {ff_model['supply_coupling']:.2f} and a supply ripple of 2% of vdd at 200 MHz: {ff_model['droop_mv']:.1f} mV.
   Model bench at ff, {bank_run}. Tag: model.

The model holds the droop of leakage and supply ripple alone. The bank bench's droop row measures the whole
all-match fall, with the coupling of the search lines and the charge that a stage-2 segment shares with its footer
node: {number(worst(values['droop']['ff'], {'max': 300}))} mV at ff (tag extracted), against 300 mV.

Layout
------

.. figure:: ml_segment_layout.png

   The drawn ml_segment: four cells, footer, local pre_n inverter, precharge, seven keeper legs with their dummies
   in two strips and the sense inverter. {segment_report['figures']['ml_segment.area_um2']:.1f} um2, cell
   {segment_report['figures']['tcam_cell.area_um2']:.2f} um2, {segment_report['figures']['ml_segment.wiring_fF']:.1f} fF
   of extracted wiring. {segment_run}. Tag: extracted.

.. figure:: ml_tile_layout.png

   ml_tile, three rows of two segments at the array's pitch with the middle row flipped, checked by DRC and LVS in
   the same run. {segment_report['figures']['ml_tile.area_um2']:.1f} um2. Tag: extracted.

Open items
----------

Rows and parts that are not met or not built, as listed in signoff/pending when the datasheet was written:

{rst_table(["Item", "Reason"], open_rows, [25, 75]) if open_rows else "None."}
"""
    (out / "datasheet.rst").write_text(text)
    print(f"wrote {out / 'datasheet.rst'} and four plots")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MissingInput as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
