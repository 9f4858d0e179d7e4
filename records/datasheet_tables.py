#!/usr/bin/env python3
"""Datasheet tables from the runs"""

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
import noise_table  # noqa: E402
import transient_table  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.md"
CONFIGS = ["fujara_hold", "fh_core", "crossings"]
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot"]

# What each bench simulates
VIEWS = {"gain": "fh_core alone, extracted", "model": "model against the whole IP, extracted core"}
WHOLE = "whole IP, extracted core"

# Model parameters, as the model bench prints them
MODEL_FIGURES = [("gbw_{mode}_mhz", "GBW at 1 MHz (MHz)"), ("bw_closed_{mode}_mhz", "Closed hold loop, -3 dB (MHz)"),
                 ("sr_up_{mode}_v_per_us", "SR, rising (V/us)"),
                 ("sr_down_{mode}_v_per_us", "SR, falling (V/us)"), ("a0_{mode}_db", "A0 (dB)"),
                 ("offset_{mode}_mv", "Offset (mV)"), ("beta_{mode}", "beta"),
                 ("transistor_{mode}_ns", "Settling, transistors (ns)"), ("model_{mode}_ns", "Settling, model (ns)")]


class TableError(Exception):
    pass


def rows_of(config):
    """Every row of a configuration, with its locked part, in the order written."""
    own = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    rows = []
    if "include" in own:
        rows += tomllib.loads((ROOT / own["include"]).read_text()).get("spec", [])
    return rows + own.get("spec", [])


def values_of(folder, config):
    path = folder / config / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing; run signoff run on signoff/{config}.toml")
    found = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: {line['row']} at {line['where']} is not a number") from None
            found.setdefault(line["row"], []).append((line["where"], value))
    return found


def pending_keys():
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def limit_text(row):
    parts = [f"at least {row['min']:g}"] if "min" in row else []
    parts += [f"at most {row['max']:g}"] if "max" in row else []
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def number(value):
    # Three significant digits would print 99.996 as "100."
    return f"{value:#.3g}" if abs(value) < 99.95 else f"{value:.1f}"


def rows_table(folder):
    pending = pending_keys()
    lines = ["| Configuration | Row | Limit | Mode | Min | Typ (tt) | Max | Worst at | View | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        values = values_of(folder, config)
        for row in rows_of(config):
            found = values.get(row["name"])
            view = VIEWS.get(row["figure"].split(".")[0], WHOLE)
            modes = row.get("at", {}).get("slow")
            for mode in modes if isinstance(modes, list) else [modes]:
                label = {None: "", 0: "fast", 1: "slow"}[mode]
                chosen = [(where, value) for where, value in found or []
                          if mode is None or re.search(rf"\bslow={mode}(\.0)?\b", where)]
                if not chosen:
                    raise TableError(f"{config}: row {row['name']} has no figure{f' in {label} mode' if label else ''}")
                typical = [value for where, value in chosen if re.match(r"tt\b", where)]
                middle = [value for where, value in chosen if re.match(r"tt\b", where) and "vout=0.9" in where]
                typ = (middle or typical or [None])[0]
                worst_where, _ = (min if "min" in row else max)(chosen, key=lambda item: item[1])
                inside = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf")) for _, value in chosen)
                status = "met" if inside else "missed"
                if row.get("stretch"):
                    status += ", stretch"
                if not inside and f"{config}:spec:{row['name']}" in pending:
                    status += ", pending"
                where = re.sub(r",? ?sigma of \d+ samples| slow=[01](\.0)?", "", worst_where)
                cells = [config, row["name"], limit_text(row), label, number(min(v for _, v in chosen)),
                         number(typ) if typ is not None else "", number(max(v for _, v in chosen)), where, view, status]
                lines.append("| " + " | ".join(cells) + " |")
    return lines


def model_table(folder):
    """Model parameters and settling at each corner, from the model bench's logs."""
    figures = {}
    for corner in CORNERS:
        log = folder / "fujara_hold" / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise TableError(f"{log} is missing")
        figures[corner] = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}
    lines = ["| Parameter | " + " | ".join(f"{corner} {mode}" for mode in ("fast", "slow") for corner in CORNERS) + " |",
             "|---|" + "---|" * (2 * len(CORNERS))]
    for name, title in MODEL_FIGURES + [("hold_delay_ns", "Hold delay (ns)")]:
        cells = []
        for mode in ("fast", "slow"):
            for corner in CORNERS:
                key = name.format(mode=mode)
                if key not in figures[corner]:
                    raise TableError(f"the model bench printed no {key} at {corner}")
                cells.append(number(figures[corner][key]))
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    errors = [number(figures[corner][key]) for key in ("settle_error_pct", "settle_error_slow_pct") for corner in CORNERS]
    return lines, [f"| Settling error, model against transistors (%) | " + " | ".join(errors) + " |"]


def noise_rows():
    lines = []
    for corner in CORNERS:
        for slow, mode in ((0, "fast"), (1, "slow")):
            found = noise_table.read_figures(noise_table.LOGS / f"{corner}_slow{slow}.log", corner, slow)
            if found is None:
                raise TableError(f"no noise figures at {corner} slow={slow}; run make noise")
            other = (found["noise_uv"] ** 2 - found["noise_amp_weighted_uv"] ** 2) ** 0.5
            lines.append(f"| {corner} | {mode} | {found['noise_sample_uv']:.0f} | {found['noise_hold_uv']:.0f} "
                         f"| {found['noise_uv']:.0f} | {found['noise_amp_weighted_uv']:.0f} | {other:.0f} |")
    return lines


def transient_rows(bench, cells):
    spec = transient_table.BENCHES[bench]
    lines = []
    for name, where, _, summary_start in spec["runs"]:
        figures, found = transient_table.read_run(summary_start, name, spec["columns"])
        if figures is None:
            raise TableError(f"{bench} at {where}: {found}; run make {bench}")
        lines.append(cells(where, figures))
    return lines


def startup_cells(where, figures):
    corner, mode, ramp = where.split(", ")
    return (f"| {corner} | {mode.replace(' mode', '')} | {ramp.replace(' ramp', '')} | {figures['startup_ns']:.1f} ns "
            f"| {figures['startup_samples']:.0f} | {figures['startup_first_sample_mv']:.1f} mV | {figures['vout_peak_v']:.2f} V "
            f"| {figures['startup_junction_v']:.2f} V | {figures['startup_sampler_stress_pct']:.2f} % |")


def settled(milliamps):
    return f"{milliamps * 1e6:.2g} nA" if milliamps > 0 else "none"


def powerup_cells(where, figures):
    corner, mode = where.split(", ")
    return (f"| {corner} | {mode.replace(' mode', '')} | {figures['powerup_samples']:.0f} "
            f"| {figures['powerup_first_error_mv']:.0f} mV | {figures['powerup_stress_pct']:.2f} % "
            f"| {figures['powerup_sampler_stress_pct']:.2f} % | {figures['powerup_junction_v']:.2f} V "
            f"| {figures['vdd_back_ma']:.2f} mA | {settled(figures['vdd_back_settled_ma'])} "
            f"| {figures['vin_settled_ua']:.2g} uA |")


def mode_cells(where, figures):
    return (f"| {where} | {figures['mode_samples_to_slow']:.0f} (first error {figures['mode_first_error_to_slow_mv']:.2f} mV) "
            f"| {figures['mode_samples_to_fast']:.0f} (first error {figures['mode_first_error_to_fast_mv']:.2f} mV) |")


def records_rows(path):
    if not path.is_file():
        raise TableError(f"{path} is missing; run make model-records")
    found = json.loads(path.read_text())
    lines = ["| Corner | SFDR, 4096 samples | Mode | Offset | Gain error | Deviation from a line | Largest held error |",
             "|---|---|---|---|---|---|---|"]
    for row in found["rows"]:
        if "failed" in row:
            lines.append(f"| {row['corner']} | failed: {row['failed']} | | | | | |")
            continue
        for mode in ("fast", "slow"):
            ramp = row[mode]
            lines.append(f"| {row['corner']} | {row['sfdr_db']:.1f} dB | {mode} | {ramp['offset_mv']:.2f} mV "
                         f"| {ramp['gain_error_pct']:.3f} % | {ramp['nonlinearity_uv']:.1f} uV "
                         f"| {ramp['largest_error_mv']:.2f} mV |")
    return found["revision"], lines


def fill(text, name, lines):
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"{DATASHEET.name} needs one '{begin}' and one '{end}'")
    before, rest = text.split(begin)
    _, after = rest.split(end)
    return before + "\n".join([begin, *lines, end]) + after


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the datasheet's tables from the sign-off run and the records.")
    parser.add_argument("run", help="the sign-off run that made the rows, as the datasheet names it")
    parser.add_argument("revision", help="the revision at which make noise, startup, powerup and mode_change ran")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "signoff",
                        help="folder holding each configuration's sign-off run")
    parser.add_argument("--records", type=pathlib.Path, default=ROOT / "build" / "model_records" / "results.json")
    arguments = parser.parse_args(argv)

    try:
        text = DATASHEET.read_text()
        note = f"Typed out by records/datasheet_tables.py from spec/values.csv of {arguments.run}."
        text = fill(text, "rows", [note, "", *rows_table(arguments.folder)])
        parameters, errors = model_table(arguments.folder)
        text = fill(text, "model", [f"Typed out by records/datasheet_tables.py from the model bench's logs of "
                                    f"{arguments.run}.", "", *parameters, *errors])
        made = f"Typed out by records/datasheet_tables.py from `make {{}}` at {arguments.revision}, extracted core."
        text = fill(text, "noise", [made.format("noise"), "",
                                    "| Corner | Mode | Sample phase | Hold phase | Total | Amplifier, weighted | Other sources |",
                                    "|---|---|---|---|---|---|---|", *noise_rows()])
        text = fill(text, "startup", [made.format("startup"), "",
                                      "| Corner | Mode | Supply ramp | Start-up | Samples | First sample error "
                                      "| `vout` peak before the first hold | Junction bias | Sampler stress |",
                                      "|---|---|---|---|---|---|---|---|---|", *transient_rows("startup", startup_cells)])
        text = fill(text, "powerup", [made.format("powerup"), "",
                                      "| Corner | Mode | Samples | First error | Stress | Sampler stress | Junction bias "
                                      "| Peak into `vdd` | Settled into `vdd` | Settled into `vin` |",
                                      "|---|---|---|---|---|---|---|---|---|---|", *transient_rows("powerup", powerup_cells)])
        text = fill(text, "mode", [made.format("mode_change"), "", "| Corner | Fast to slow | Slow to fast |",
                                   "|---|---|---|", *transient_rows("mode_change", mode_cells)])
        revision, records = records_rows(arguments.records)
        text = fill(text, "records", [f"Typed out by records/datasheet_tables.py from `make model-records` at revision "
                                      f"{revision}, with the parameters of {arguments.run}.", "", *records])
    except TableError as error:
        print(f"datasheet_tables.py: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    print(f"datasheet_tables.py: wrote the tables of {DATASHEET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
