#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py   Datasheet tables from sign-off values
# ============================================================================
"""Usage: datasheet_tables.py VALUES.csv [VALUES.csv ...] --revision REV
          [--report REPORT.json ...] [--report-revision REV] [--datasheet FILE]

Writes the tables of doc/datasheet.md between their marker comments, from
the spec/values.csv files of `signoff run` and the figures of the drawn
blocks' report.json files."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
HEADER = ["row", "where", "value", "unit", "netlist"]
CONFIGS = ("signoff/cicro.toml", "signoff/cicro_ota.toml", "signoff/cicro_bias.toml",
           "signoff/cicro_divider.toml", "signoff/cicro_pdsw.toml", "signoff/cicro_uvlo.toml")
ANALOG = ("cicro_ota", "cicro_bias", "cicro_divider", "cicro_trim", "cicro_pdsw", "cicro_uvlo")
MODEL_PENDING = "to be filled from the model bench"


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Datasheet rows
# ----------------------------------------------------------------------------
# kind: range (least, typical, greatest), sigma (mean and 3 sigma of samples),
# least or greatest (that value alone), figure (from a report), model (filled
# by the model bench)

@dataclass
class Line:
    label: str
    row: str
    conditions: str
    kind: str = "range"
    where: str = ""
    unit: str = ""


LINES = [
    Line("Output noise density at 100 kHz", "output_noise", ""),
    Line("Output noise density at 100 kHz, trim at its ends", "output_noise_trim_ends", "codes -64 and +63"),
    Line("Integrated output noise, 10 Hz to 100 kHz", "integrated_noise", ""),
    Line("Phase margin, 2 pF with 50 kOhm", "phase_margin", "", where="cload=2p"),
    Line("Phase margin, 10 pF with 50 kOhm", "phase_margin", "", where="cload=10p"),
    Line("Output error before trim, mean and 3 sigma", "output_error", "30 seeds", kind="sigma"),
    Line("Output error after trim, mean and 3 sigma", "trimmed_error", "30 seeds, code searched",
         kind="sigma"),
    Line("Largest step between adjacent trim codes", "trim_step", "30 seeds", kind="greatest"),
    Line("Least step between adjacent trim codes", "trim_monotonic", "30 seeds", kind="least"),
    Line("Trim range from code 0, lesser side", "trim_range", "no mismatch"),
    Line("Output error at the end of wake-up", "function_typical", "no mismatch"),
    Line("Wake-up time to within 1 mV", "wake_time", ""),
    Line("Wake-up time to within 1 mV, trim at its ends", "wake_time_trim_ends", "codes -64 and +63"),
    Line("Overshoot on wake-up", "wake_overshoot", ""),
    Line("Output from final when READY rises", "function_ready", ""),
    Line("Output from final when READY rises, trim at its ends", "wake_ready_trim_ends",
         "codes -64 and +63"),
    Line("Supply current, load included", "supply_current", "READY high"),
    Line("Supply current, trim at its ends", "supply_current_trim_ends",
         "READY high, codes -64 and +63"),
    Line("Power-down current", "powerdown_current", "clock running"),
    Line("Power-down current, trim at its ends", "powerdown_current_trim_ends",
         "clock running, codes -64 and +63"),
    Line("Supply rejection at 100 kHz", "supply_rejection", ""),
    Line("Least supply rejection, 10 Hz to 10 MHz", "supply_rejection_band", ""),
    Line("Output excursion on 100 ns supply steps, 1.62 to 1.98 V", "supply_step_excursion",
         "READY high"),
    Line("Supply monitor rising trip, mean and 3 sigma", "supply_monitor_trip", "30 seeds",
         kind="sigma"),
    Line("READY after a 5 us supply ramp, output from final", "powerup_ready", ""),
    Line("READY after a slow supply ramp, output from final", "powerup_slow_ready",
         "0.9 V, then 17.6 us"),
    Line("READY after a brown-out, output from final", "brownout_ready", ""),
    Line("Output from final when READY falls in a supply dip", "brownout_ready_fall", ""),
    Line("Reference current after a 100 us ramp", "bias_startup", ""),
    Line("Reference current after a 100 us ramp, 30 seeds", "bias_startup_mismatch", "least seed",
         kind="least"),
    Line("Reference current after a 5 us supply dip", "dip_restart", "dips to 0 to 1.2 V",
         kind="least"),
    Line("OTA input noise at 100 kHz, OTA alone", "ota_input_noise", ""),
    Line("Reference current, reference alone", "bias_reference_current", "after a 100 us ramp"),
    Line("Divider ratio error, mean and 3 sigma, divider alone", "divider_ratio_error", "30 seeds",
         kind="sigma"),
    Line("Switches' current in power-down, switches alone", "pdsw_powerdown_leakage", ""),
    Line("Monitor rising trip, mean and 3 sigma, monitor alone", "monitor_rising_trip", "30 seeds",
         kind="sigma"),
    Line("Monitor fall delay, monitor alone", "monitor_fall_delay", "supply to 1.0 V in 1 us"),
    Line("OTA area", "cicro_ota.area_um2", "drawn OTA with Cc and Rc", kind="figure", unit="um2"),
    Line("Reference area", "cicro_bias.area_um2", "drawn reference with its start-up", kind="figure",
         unit="um2"),
    Line("Divider area", "cicro_divider.area_um2", "ten units in one array", kind="figure", unit="um2"),
    Line("Trim area", "cicro_trim.area_um2", "ladder and leg switches", kind="figure", unit="um2"),
    Line("Switches area", "cicro_pdsw.area_um2", "clamps, hold, PGATE filter and reset", kind="figure",
         unit="um2"),
    Line("Monitor area", "cicro_uvlo.area_um2", "string and both comparators", kind="figure", unit="um2"),
    Line("Model output noise against the transistors", "model_noise", "", kind="model"),
    Line("Model phase margin against ngspice, 2 pF", "model_load", "", kind="model"),
    Line("Sequencer RTL bench failures", "sequencer_bench", "Icarus"),
    Line("Sequencer reset test, unknown outputs", "sequencer_reset", "Icarus"),
    Line("Sequencer setup slack", "sequencer_setup_slack", "slow corner, 5 % derate"),
    Line("Sequencer hold slack", "sequencer_hold_slack", "fast corner, 5 % derate"),
    Line("Sequencer routing violations", "sequencer_routing", "stock flow"),
]

LOGIC_SOURCES = {
    "sequencer_bench": "RTL",
    "sequencer_reset": "mapped netlist",
    "sequencer_setup_slack": "routed block",
    "sequencer_hold_slack": "routed block",
    "sequencer_routing": "routed block",
}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@dataclass
class Value:
    row: str
    corner: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")
    values = []
    for number, record in enumerate(records[1:], 2):
        if not record:
            continue
        if len(record) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(record)} fields, expected {len(HEADER)}")
        row, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text!r} is not finite")
        corner = where.replace(",", " ").split()[0] if where.strip() else ""
        if corner not in CORNERS:
            raise TableError(f"{path}:{number}: unknown corner in {where!r}")
        if netlist not in ("schematic", "layout", "configured"):
            raise TableError(f"{path}:{number}: unknown netlist {netlist!r}")
        values.append(Value(row, corner, where, value, unit, netlist))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such report")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path}: no figures in the report") from None
    if not isinstance(figures, dict):
        raise TableError(f"{path}: figures is not a table")
    return figures


def read_config(path, seen=None):
    """Spec rows and drawn cells of a configuration and its includes."""
    seen = seen or set()
    path = ROOT / path
    if path in seen:
        raise TableError(f"{path}: included twice")
    seen.add(path)
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    specs, drawn = {}, set()
    if "include" in config:
        more_specs, more_drawn = read_config(config["include"], seen)
        specs.update(more_specs)
        drawn |= more_drawn
    for spec in config.get("spec", []):
        specs[spec["name"]] = spec
    for cell in config.get("cell", []):
        if "layout" in cell:
            drawn.add(cell["name"])
    return specs, drawn


def read_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------

def number(value, count=False):
    if count:
        if value != round(value):
            raise TableError(f"count {value} is not a whole number")
        return str(int(round(value)))
    size = abs(value)
    if size >= 100:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    if size < 5e-4:
        return "0.000"
    return f"{value:.3f}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise TableError(f"row {spec['name']} has no limit")


def source_text(line, netlists, drawn):
    if line.kind == "model":
        return "model"
    if line.row in LOGIC_SOURCES:
        return LOGIC_SOURCES[line.row]
    if line.kind == "figure":
        return "layout"
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists == {"schematic"}:
        extracted = [cell for cell in ANALOG if cell in drawn]
        if len(extracted) == len(ANALOG):
            return "extracted blocks"
        if not extracted:
            return "schematic"
        return "extracted " + ", ".join(cell.removeprefix("cicro_") for cell in extracted)
    raise TableError(f"row {line.row}: netlists {sorted(netlists)} do not fit one source")


def conditions(line, found):
    if line.row in LOGIC_SOURCES:
        return line.conditions
    corners = [c for c in CORNERS if any(v.corner == c for v in found)]
    if len(corners) == len(CORNERS):
        where = "all corners"
    elif len(corners) == 1:
        where = corners[0]
    else:
        where = ", ".join(corners[:-1]) + " and " + corners[-1]
    return f"{where}, {line.conditions}" if line.conditions else where


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

@dataclass
class Inputs:
    values: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    specs: dict = field(default_factory=dict)
    drawn: set = field(default_factory=set)
    pending: set = field(default_factory=set)


def collect(values):
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    known = {line.row for line in LINES}
    unknown = sorted(set(by_row) - known)
    if unknown:
        raise TableError(f"rows not in the datasheet: {', '.join(unknown)}")
    return by_row


def selected(inputs, line):
    found = [v for v in inputs.values.get(line.row, []) if line.where in v.where.split()
             or not line.where]
    if not found:
        raise TableError(f"no values of row {line.row}{' at ' + line.where if line.where else ''}")
    return found


def sigma_pairs(found, row):
    """Mean less and plus 3 sigma for each corner, as printed in pairs."""
    pairs = {}
    for value in found:
        pairs.setdefault(value.corner, []).append(value.value)
    for corner, pair in pairs.items():
        if len(pair) != 2:
            raise TableError(f"row {row} at {corner}: {len(pair)} values, expected mean less and plus 3 sigma")
        pairs[corner] = sorted(pair)
    return pairs


def open_mark(inputs, line):
    spec = inputs.specs.get(line.row, {})
    marks = []
    if spec.get("stretch"):
        marks.append("stretch")
    if line.row in inputs.pending or any(key.endswith(f":spec:{line.row}") for key in inputs.pending):
        marks.append("open")
    return f" ({', '.join(marks)})" if marks else ""


def electrical_row(inputs, line):
    label = line.label + open_mark(inputs, line)
    spec = inputs.specs.get(line.row)
    if line.kind == "model":
        if line.row not in inputs.values:
            return [label, "all corners", "", MODEL_PENDING, "", spec.get("unit", ""),
                    limit_text(spec), "model"]
    if line.kind == "figure":
        if line.row not in inputs.figures:
            raise TableError(f"no figure {line.row} in the report")
        value = float(inputs.figures[line.row])
        return [label, line.conditions, "", number(value), "", line.unit, "", "layout"]
    if spec is None:
        raise TableError(f"row {line.row} is in no configuration")

    found = selected(inputs, line)
    unit = spec.get("unit", found[0].unit)
    source = source_text(line, {v.netlist for v in found}, inputs.drawn)
    typical = [v.value for v in found if v.corner == "tt"]
    least, greatest = "", ""
    if line.kind == "sigma":
        pairs = sigma_pairs(found, line.row)
        least = number(min(pair[0] for pair in pairs.values()))
        greatest = number(max(pair[1] for pair in pairs.values()))
        middle = number(sum(pairs["tt"]) / 2) if "tt" in pairs else ""
    elif line.kind == "least":
        least = number(min(v.value for v in found))
        middle = ""
    elif line.kind == "greatest":
        greatest = number(max(v.value for v in found))
        middle = ""
    elif line.row in LOGIC_SOURCES:
        if len(found) != 1:
            raise TableError(f"row {line.row}: {len(found)} values, expected one")
        middle = ""
        count = not found[0].unit
        least = number(found[0].value, count) if "min" in spec else ""
        greatest = number(found[0].value, count) if "max" in spec else ""
    else:
        every = [v.value for v in found]
        middle = number(typical[0]) if len(typical) == 1 else ""
        if len(every) > 1 or not typical:
            if "min" in spec or len(every) > 1:
                least = number(min(every))
            if "max" in spec or len(every) > 1:
                greatest = number(max(every))
    return [label, conditions(line, found), least, middle, greatest, unit, limit_text(spec), source]


def corner_table(inputs):
    rows = []
    for line in LINES:
        if line.kind != "range" or line.row in LOGIC_SOURCES:
            continue
        found = selected(inputs, line)
        if {v.corner for v in found} != set(CORNERS) or len(found) != len(CORNERS):
            continue
        spec = inputs.specs[line.row]
        by_corner = {v.corner: number(v.value) for v in found}
        rows.append([line.label, *(by_corner[c] for c in CORNERS), spec.get("unit", "")])
    return table(["Parameter", *CORNERS, "Unit"], rows)


def mismatch_table(inputs):
    rows = []
    for line in LINES:
        if line.kind not in ("sigma", "least", "greatest") or line.row == "dip_restart":
            continue
        found = selected(inputs, line)
        unit = inputs.specs[line.row].get("unit", "")
        corners = [c for c in CORNERS if any(v.corner == c for v in found)]
        for corner in corners:
            here = [v.value for v in found if v.corner == corner]
            if line.kind == "sigma":
                low, high = sigma_pairs([v for v in found if v.corner == corner], line.row)[corner]
                rows.append([line.label, corner, number((low + high) / 2),
                             number((high - low) / 6), number(low), number(high), unit])
            else:
                mean = sum(here) / len(here)
                spread = math.sqrt(sum((x - mean) ** 2 for x in here) / (len(here) - 1)) \
                    if len(here) > 1 else 0.0
                rows.append([line.label, corner, number(mean), number(spread), number(min(here)),
                             number(max(here)), unit])
    return table(["Parameter", "Corner", "Mean", "Sigma", "Low", "High", "Unit"], rows)


def blocks(inputs, revision, report_revision, sources):
    named = ", ".join(f"`{'/'.join(Path(s).parts[-3:])}`" for s in sources)
    stamp = "<!-- Generated by tools/datasheet_tables.py. Do not edit by hand. -->"
    run = f"Values of `signoff run` on revision {revision} ({named})"
    if report_revision:
        run += f", block areas from the reports of each drawn block's `signoff run` on revision {report_revision}"
    electrical = table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"],
                       [electrical_row(inputs, line) for line in LINES])
    return {
        "electrical": [stamp, "", *electrical, "", run + "."],
        "corners": [stamp, "", *corner_table(inputs), "", run.split(", block areas")[0] + "."],
        "mismatch": [stamp, "", *mismatch_table(inputs), "", run.split(", block areas")[0] + "."],
    }


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def fill(text, generated):
    for name, lines in generated.items():
        begin = f"<!-- datasheet_tables {name} begin -->"
        end = f"<!-- datasheet_tables {name} end -->"
        pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.S)
        if text.count(begin) != 1 or text.count(end) != 1 or not pattern.search(text):
            raise TableError(f"the datasheet needs exactly one pair of {name} markers")
        text = pattern.sub(lambda _: "\n".join([begin, *lines, end]), text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("values", nargs="+", type=Path)
    parser.add_argument("--revision", required=True)
    parser.add_argument("--report", type=Path, action="append", default=[])
    parser.add_argument("--report-revision")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--readme", type=Path, help="also fill the summary table of this README")
    args = parser.parse_args(argv)

    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.revision):
            raise TableError(f"revision {args.revision!r} is not a commit hash")
        values = [value for path in args.values for value in read_values(path)]
        inputs = Inputs(values=collect(values), pending=read_pending(args.pending))
        for config in CONFIGS:
            specs, drawn = read_config(config)
            inputs.specs.update(specs)
            inputs.drawn |= drawn
        for report in args.report:
            figures = read_report(report)
            twice = sorted(set(figures) & set(inputs.figures))
            if twice:
                raise TableError(f"{report}: figures {', '.join(twice)} are in another report too")
            inputs.figures.update(figures)
        generated = blocks(inputs, args.revision, args.report_revision or (args.revision if args.report else ""),
                           args.values)
        if not args.datasheet.is_file():
            raise TableError(f"{args.datasheet}: no such datasheet")
        sheet = fill(args.datasheet.read_text(), generated)
        if args.readme:
            if not args.readme.is_file():
                raise TableError(f"{args.readme}: no such README")
            args.readme.write_text(fill(args.readme.read_text(), {"electrical": generated["electrical"]}))
        args.datasheet.write_text(sheet)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
