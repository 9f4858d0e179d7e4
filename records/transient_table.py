#!/usr/bin/env python3
"""Start-up and mode-change tables"""

import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGS = ROOT / "build" / "transient"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot"]

# Runs of each bench: log name, where, command arguments, the start of its summary line and the columns it fills
RAMPS = {"10n": "10 ns", "1u": "1 us"}
BENCHES = {
    "startup": {
        "title": "Start-up",
        "missed": "Rows missed, both ramps",
        "runs": [(f"startup_{corner}_slow{slow}", f"{corner}, {'slow' if slow else 'fast'} mode, {RAMPS[ramp]} ramp",
                  f"startup --corner {corner} --at slow={slow}", f"startup {corner} ramp={ramp} slow={slow}.0")
                 for corner in CORNERS for slow in (0, 1) for ramp in RAMPS],
        "columns": [("startup_ns", "Start-up (ns)", "{:.1f}"),
                    ("startup_samples", "Samples", "{:.0f}"),
                    ("startup_first_sample_mv", "First sample error (mV)", "{:.1f}"),
                    ("vout_peak_ramp_v", "vout peak in the ramp (V)", "{:.3f}"),
                    ("vout_peak_v", "vout peak to the first hold (V)", "{:.3f}"),
                    ("startup_worst_after_mv", "Worst error after (mV)", "{:.2f}"),
                    ("startup_junction_v", "Junction bias (V)", "{:.3f}"),
                    ("startup_sampler_stress_pct", "Sampler stress (%)", "{:.1f}")],
        "about": "The supply ramps from 0 to its corner level in 10 ns or 1 us, with `iref`, `vref` and `slow`. "
                 "`vin` (1 kOhm) steps in and `clk` starts at the mode's rate when `vdd` is within 1 %. The input "
                 "alternates between 1.3 and 0.5 V, so every sample is a full step. Start-up is the time from `vdd` "
                 "within 1 % to the ADC opening that ends the first sample held within 8 mV of its input. The "
                 "output's peak is taken over the ramp, and up to the first `clk` rise. The worst error after "
                 "start-up is over the remaining samples of the twelve. The junction bias is the largest forward "
                 "bias of any well or diffusion junction in both bootstrapped switches and in the feedback switch "
                 "and its dummy over the whole run, and the sampler stress is the largest terminal-pair voltage of "
                 "the feedback switch and its dummy from the first hold on, as a share of the supply. The last "
                 "column names the rows that the run's sign-off log reports missed at that corner and mode.",
    },
    "powerup": {
        "title": "Power-up with inputs present",
        "runs": [(f"powerup_{corner}_slow{slow}", f"{corner}, {'slow' if slow else 'fast'} mode",
                  f"powerup --corner {corner} --at slow={slow}", f"powerup {corner} slow={slow}.0")
                 for corner in CORNERS for slow in (0, 1)],
        "columns": [("powerup_samples", "Samples", "{:.0f}"),
                    ("powerup_first_error_mv", "First error (mV)", "{:.1f}"),
                    ("powerup_worst_after_mv", "Worst error after (mV)", "{:.2f}"),
                    ("powerup_stress_pct", "Stress (%)", "{:.1f}"),
                    ("powerup_sampler_stress_pct", "Sampler stress (%)", "{:.1f}"),
                    ("powerup_junction_v", "Junction forward bias (V)", "{:.3f}"),
                    ("vdd_back_ma", "Peak into vdd (mA)", "{:.3f}"),
                    ("vdd_back_settled_ma", "Settled into vdd (mA)", "{:.4f}"),
                    ("clk_settled_ua", "Settled clk current (uA)", "{:.2f}"),
                    ("vin_settled_ua", "Settled vin current (uA)", "{:.2f}")],
        "about": "`clk` runs at the mode's rate (100 Ohm) from the start and `vin` (1 kOhm) steps to 1.3 V at 20 ns. "
                 "`vdd`, `iref`, `vref` and `slow` stay at 0 for 200 ns and then ramp in 10 ns. Samples counts the ADC openings from `vdd` "
                 "within 1 % to the first sample within 8 mV of its input. The stress figures are taken from `vdd` within "
                 "1 % on, the junction bias of both bootstrapped switches over the whole run. The current into `vdd` is the "
                 "current out of the IP's supply pin into the supply. The settled currents are the largest mean over the "
                 "last quarter of any half period, after the edges' charging currents have died away.",
    },
    "mode_change": {
        "title": "Mode change",
        "runs": [(f"mode_change_{corner}", corner, f"mode_change --corner {corner}", f"mode_change {corner}")
                 for corner in CORNERS],
        "columns": [("mode_samples_to_slow", "Samples to slow", "{:.0f}"),
                    ("mode_first_error_to_slow_mv", "First error to slow (mV)", "{:.2f}"),
                    ("mode_samples_to_fast", "Samples to fast", "{:.0f}"),
                    ("mode_first_error_to_fast_mv", "First error to fast (mV)", "{:.2f}")],
        "about": "Six fast periods, six slow and eight fast, with the input alternating between 1.3 and 0.5 V. "
                 "`slow` (1 kOhm) and the clock rate change together at a falling `clk` edge. A count is the "
                 "samples from the change to the first from which every held sample of the new mode is within "
                 "8 mV of its input, so 1 means that the first sample after the change is already there.",
    },
}


def read_run(summary_start, name, columns):
    """Figures of one run and the rows its log reports missed, or None and the reason it failed."""
    log = LOGS / f"{name}.log"
    if not log.exists():
        return None, "no log"
    text = log.read_text()

    # Check the exit status and the netlist
    # signoff sim exits non-zero when a row is missed, so only an exit with no missed row is a failed run.
    status = re.search(r"^exit (\d+)$", text, re.M)
    if not status:
        return None, "no exit status"
    error = re.search(r"Error: (.*?)(; see .*)?$", text, re.M)
    if error:
        return None, error[1]
    missed = sorted(set(re.findall(r"^row (\w+), missed", text, re.M)))
    if status[1] != "0" and not missed:
        return None, f"exit {status[1]}"
    netlist = re.search(r"^Not a sign-off\. Schematic of ([^;]*);", text, re.M)
    if not netlist:
        return None, "no netlist line"
    if "fh_core" in netlist[1].split(", "):
        return None, "fh_core simulated as its schematic"

    # Read the printed figures
    summary = re.search(rf"^{re.escape(summary_start)}: (.*)$", text, re.M)
    printed = dict(re.findall(r"(\w+)=([^,\s]+)", summary[1])) if summary else {}
    figures = {}
    for key, _, _ in columns:
        try:
            value = float(printed[key])
        except (KeyError, ValueError):
            return None, f"no {key}"
        if not math.isfinite(value):
            return None, f"{key} is {printed[key]}"
        figures[key] = value
    return figures, missed


def main(argv):
    names = argv or list(BENCHES)
    failed = []
    for bench in names:
        if bench not in BENCHES:
            sys.exit(f"transient_table.py: no bench {bench}")
        spec = BENCHES[bench]
        header = ["Run"] + [title for _, title, _ in spec["columns"]] + ["Command", spec.get("missed", "Rows missed")]
        rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]

        # Fill one row for each run
        for name, where, arguments, summary_start in spec["runs"]:
            figures, found = read_run(summary_start, name, spec["columns"])
            if figures is None:
                print(f"transient_table.py: {bench} at {where} failed: {found}")
                failed.append(f"{bench} at {where}")
                cells = [f"**failed**: {found}"] + [""] * (len(spec["columns"]) - 1)
                missed = ""
            else:
                print(f"transient_table.py: {bench} at {where} read")
                cells = [form.format(figures[key]) for key, _, form in spec["columns"]]
                missed = ", ".join(found) or "none"
            command = f"`signoff sim signoff/fujara_hold.toml {arguments}`"
            rows.append("| " + " | ".join([where] + cells + [command, missed]) + " |")

        # Write the table
        text = [f"# {spec['title']}", "", spec["about"], "",
                "Every figure is from the extracted core (Magic's extraction of `fh_core`, capacitance only) with "
                "the schematics of the other blocks. Each run's log is in build/transient, named after the bench, the corner and the mode, "
                "and each run's folder is kept beside it under the bench's name.", "", *rows, ""]
        out = LOGS / f"{bench}.md"
        out.write_text("\n".join(text))
        print(f"transient_table.py: wrote {out.relative_to(ROOT)}")

    if failed:
        print("transient_table.py: failed runs: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
