#!/usr/bin/env python3
"""Tolerance record"""

import csv
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "fujara_hold.toml"
TIGHT = ROOT / "build" / "tolerance" / "fujara_hold_tight.toml"
RECORD = ROOT / "doc" / "tolerance.rst"
REUSE = "--reuse" in sys.argv[1:]

# Figures that the datasheet takes from benches with no row, each set against its own size (None) or a scale
# The held errors are set against the 8 mV band that defines start-up and mode change.
DATASHEET = {
    "noise": {"noise_sample_uv": None, "noise_hold_uv": None, "noise_uv": None, "noise_amp_weighted_uv": None,
              "noise_unweighted_uv": None},
    "startup": {"startup_ns": None, "startup_samples": None, "vout_peak_v": None, "startup_worst_after_mv": 8.0},
    "mode_change": {"mode_samples_to_slow": None, "mode_samples_to_fast": None, "mode_first_error_to_slow_mv": 8.0,
                    "mode_first_error_to_fast_mv": 8.0},
    "timing": {"adc_after_p2_ns": None, "adc_before_p1e_ns": None},
    "powerup": {"powerup_samples": None, "powerup_first_error_mv": None, "powerup_stress_pct": None,
                "powerup_sampler_stress_pct": None, "powerup_junction_v": None},
    "mode_toggle": {"toggle_spoiled": None, "toggle_worst_mv": 8.0},
    "pins": {"vin_below_ua_300": None, "vin_below_ua_500": None, "vin_below_ua_700": None},
}


def reltol(text):
    found = re.search(r"reltol=([0-9.eE+-]+)", text)
    if not found:
        sys.exit("tolerance.py: the configuration sets no reltol in [spice] options")
    return found[1]


def rows(config_text):
    own = tomllib.loads(config_text)
    limits = tomllib.loads((ROOT / own["include"]).read_text())
    return {row["name"]: row for row in limits["spec"] + own.get("spec", [])}, own["bench"]


def run(config, bench, log=None):
    """Run one bench at tt in fast mode, unless --reuse finds its earlier output."""
    if REUSE and (log.exists() if log else (ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}").exists()):
        return
    print(f"tolerance.py: {bench} at tt, fast mode, {config.relative_to(ROOT)}", flush=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt", "--at", "slow=0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if log:
        log.write_text(done.stdout + done.stderr)


def simulate(config, bench):
    """Row figures of one bench, from its values.csv."""
    run(config, bench)
    table = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / "values.csv"
    if not table.exists():
        sys.exit(f"tolerance.py: {bench} left no values.csv under {config.stem}")
    with table.open() as handle:
        found = {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)}
    if not found:
        sys.exit(f"tolerance.py: {bench} gave no figure under {config.stem}")
    return found


def printed(config, bench):
    """Figures that a bench with no row printed, from the summary line of signoff sim."""
    log = ROOT / "build" / "tolerance" / f"{config.stem}.{bench}.log"
    run(config, bench, log)
    found = re.search(rf"(?m)^{bench} tt[^:]*: (.*)$", log.read_text()) if log.exists() else None
    if not found:
        sys.exit(f"tolerance.py: {bench} printed no figures under {config.stem}; see {log.relative_to(ROOT)}")
    figures = {}
    for pair in found[1].split(", "):
        name, equals, value = pair.partition("=")
        try:
            figures[name] = [float(end) for end in value.split("..")]
        except ValueError:
            sys.exit(f"tolerance.py: {bench} printed a figure that is not a number: {pair}")
        if not equals:
            sys.exit(f"tolerance.py: {bench} printed a garbled figure: {pair}")
    return figures


# Note the revision that the runs simulate
NOTE = ROOT / "build" / "tolerance" / "revision.txt"
if REUSE:
    if not NOTE.exists():
        sys.exit("tolerance.py: no earlier run to reuse, run make tolerance")
    revision, status = NOTE.read_text().strip().split(" ", 1)
else:
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "circuits", "benches", "signoff", "layout"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    status = "with uncommitted changes" if dirty else "clean"
    NOTE.parent.mkdir(parents=True, exist_ok=True)
    NOTE.write_text(f"{revision} {status}\n")

# Write the tight copy of the configuration
text = CONFIG.read_text()
chosen = reltol(text)
tight = f"{float(chosen) / 10:g}"
TIGHT.parent.mkdir(parents=True, exist_ok=True)
TIGHT.write_text(text.replace(f"reltol={chosen}", f"reltol={tight}"))
specs, benches = rows(text)

# Run every bench at both tolerances
lines, extra = [], []
worst = worst_extra = 0.0
used = {spec["figure"].split(".")[0] for spec in specs.values()}
for bench in (entry["name"] for entry in benches):
    if bench not in used:
        # Compare a datasheet bench's figures with their own size, since no row gives a limit
        if bench not in DATASHEET:
            sys.exit(f"tolerance.py: bench {bench} has no row and no datasheet figures listed")
        normal, strict = printed(CONFIG, bench), printed(TIGHT, bench)
        for name, scale in DATASHEET[bench].items():
            if name not in normal or name not in strict or len(normal[name]) != 1 or len(strict[name]) != 1:
                sys.exit(f"tolerance.py: {bench} did not print {name} once in both runs")
            (a,), (b,) = normal[name], strict[name]
            moved = abs(a - b) / (scale if scale else max(abs(a), 1e-30)) * 100
            worst_extra = max(worst_extra, moved)
            against = f"{scale:g} mV" if scale else "itself"
            extra.append((f"{bench}.{name}", f"{a:.4g}", f"{b:.4g}", against, f"{moved:.2f}"))
            print(f"tolerance.py: {bench}.{name}: {a:.4g} and {b:.4g}, {moved:.2f} % of {against}", flush=True)
        continue
    normal, strict = simulate(CONFIG, bench), simulate(TIGHT, bench)
    for key in sorted(normal):
        row, where = key

        # Skip rows of the other mode, which signoff also prints for this run
        modes = specs[row].get("at", {}).get("slow", 0)
        if 0 not in (modes if isinstance(modes, list) else [modes]):
            continue
        if key not in strict:
            sys.exit(f"tolerance.py: {row} at {where} is missing from the tight run")
        spec = specs[row]
        limit = spec.get("max", spec.get("min"))
        moved = abs(normal[key] - strict[key]) / abs(limit) * 100
        worst = max(worst, moved)
        lines.append((row, where.replace("tt ", ""), f"{normal[key]:.4g}", f"{strict[key]:.4g}", f"{limit:g} {spec.get('unit', '')}".strip(), f"{moved:.2f}"))
        print(f"tolerance.py: {row} {where}: {normal[key]:.4g} and {strict[key]:.4g}, {moved:.2f} % of the limit", flush=True)

# Write the record
def list_table(header, entries):
    table = [".. list-table::", "   :header-rows: 1", ""]
    for entry in (header, *entries):
        table.append("   * - " + entry[0])
        table += [f"     - {cell}" for cell in entry[1:]]
    return table


rows_table = list_table(("Row", "Where", f"reltol {chosen}", f"reltol {tight}", "Limit", "Moved, % of limit"), lines)
extra_table = list_table(("Figure", f"reltol {chosen}", f"reltol {tight}", "Against", "Moved, %"), extra)
RECORD.write_text("\n".join([
    "Simulator tolerance", "===================", "",
    f"Every bench ran at tt in fast mode at the configuration's reltol of {chosen} and at {tight}, with the extracted",
    "fh_core and the schematics of the other blocks,",
    f"by ``make tolerance`` at revision {revision} ({status}). The largest move is {worst:.2f} % of a row's limit,",
    "against the 1 % that a converged figure may move.", "", *rows_table, "",
    "The datasheet's own benches have no row and so no limit. Each figure that the datasheet takes from them is set",
    "against its own size, or a held error against the 8 mV band that defines start-up and mode change.",
    f"The largest move is {worst_extra:.2f} %, against the same 1 %.", "", *extra_table, ""]))
print(f"tolerance.py: largest move {worst:.2f} % of a limit and {worst_extra:.2f} % of a datasheet figure, "
      f"recorded in {RECORD.relative_to(ROOT)}")
sys.exit(1 if worst > 1 or worst_extra > 1 else 0)
