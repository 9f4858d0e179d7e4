#!/usr/bin/env python3
"""Type out circuits/fh_clkgen.spice: the clock generator's regular inverter, NAND and driver stages."""

import pathlib
import sys

TARGET = pathlib.Path(__file__).resolve().parent / "fh_clkgen.spice"
count = [0]

def dev(kind, d, g, s, w, l, why):
    count[0] += 1
    model, b = ("sky130_fd_pr__nfet_01v8", "vss") if kind == "n" else ("sky130_fd_pr__pfet_01v8", "vdd")
    a, p = round(0.29 * w, 4), round(2 * (w + 0.29), 4)
    return f"XM{count[0]} {d} {g} {s} {b} {model} L={l:g} W={w:g} nf=1 ad={a:g} as={a:g} pd={p:g} ps={p:g} $ {why}"

def inv(a, y, wn, wp, l, why_n, why_p):
    return [dev("p", y, a, "vdd", wp, l, why_p), dev("n", y, a, "vss", wn, l, why_n)]

def nand(a, b, y, mid):
    return [dev("p", y, a, "vdd", 1, 0.15, "light load, drives two small gates"),
            dev("p", y, b, "vdd", 1, 0.15, "light load, drives two small gates"),
            dev("n", y, a, mid, 1, 0.15, "series pair, twice the single nfet"),
            dev("n", mid, b, "vss", 1, 0.15, "series pair, twice the single nfet")]

def tgate(a, y):
    return [dev("n", y, "vdd", a, 0.5, 0.15, "always on, delay of one small inverter"),
            dev("p", y, "vss", a, 1, 0.15, "always on, delay of one small inverter")]

def stage(a, out, wn, wp, load, high="clock_high"):
    gn, gp = out + "_ngate", out + "_pgate"
    return [dev("p", gn, a, "vdd", 1, 0.15, "fast rise, pull-down starts first"),
            dev("n", gn, a, "vss", 0.42, 0.5, "slow fall, pull-down lets go last"),
            dev("p", gp, a, "vdd", 0.42, 0.5, "slow rise, pull-up lets go last"),
            dev("n", gp, a, "vss", 0.5, 0.15, "fast fall, pull-up starts first"),
            dev("p", out, gp, high, wp, 0.15, f"{load} fF edge in about 0.15 ns"),
            dev("n", out, gn, "vss", wn, 0.15, f"{load} fF edge in about 0.15 ns")]

def rails():
    """The high rail of the switch clocks, a little below vdd, and a quiet low level for the top-plate devices."""
    mos = lambda name, kind, d, g, s, b, w, l, why: (
        f"XM{name} {d} {g} {s} {b} sky130_fd_pr__{kind}fet_01v8 L={l:g} W={w:g} nf=1 "
        f"ad={0.29 * w:g} as={0.29 * w:g} pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g} $ {why}")
    return ["XRhigh vdd clock_high vss sky130_fd_pr__res_high_po W=0.35 L=13 $ about 12 kOhm, 60 to 150 mV with the floors' bleeds and the edges",
            mos("reservoir_high", "n", "vss", "clock_high", "vss", "vss", 20, 12, "2.4 pF for the rising edges"),
            "",
            "XRbody body_low vss vss sky130_fd_pr__res_high_po W=0.35 L=40 $ about 36 kOhm, about 60 mV with its bleed",
            mos("bleed_body", "p", "body_low", "vss", "vdd", "vdd", 0.42, 6, "about 1.6 uA from vdd, apart from the clock rail so that no edge reaches it"),
            "XCbody body_low vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pF to vss, not vdd, so that a supply ramp does not lift the p-well"]

def slow(a, y, l, what):
    return inv(a, y, 0.42, 0.84, l, f"long channel sets {what}", f"long channel sets {what}")

def slow_fall(a, y, l, what):
    return [dev("p", y, a, "vdd", 0.84, 0.15, "fast rise keeps p2 rising on time"),
            dev("n", y, a, "vss", 0.42, l, f"long channel sets {what}")]

def slow_rise(a, y, l, what):
    return [dev("p", y, a, "vdd", 0.42, l, f"long channel sets {what}"),
            dev("n", y, a, "vss", 0.42, 0.15, "fast fall keeps p2 rising on time")]

out = ["* Non-overlapping clock generator",
       "* Typed out by circuits/gen_clkgen.py; change the script, not this file",
       ".subckt fh_clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b clock_high body_low", ""]

out += ["* make the clock rails",
        "* The lines of the boosted switches rise to clock_high, a little below vdd, because a gate held at vdd",
        "* against a body at vss reads above the supply at every edge that couples into it."]
out += rails()
out += [""]

out += ["* invert the clock",
        "* The clk pin reaches gates only. A pass gate from clk put its diffusions on the pin, so a clock applied",
        "* before vdd forward-biased the p+ drain into the n-well and drove the clock into the supply."]
out += inv("clk", "clk_bar", 1, 2, 0.15, "drives the nand and the p1eb inverter", "twice the nfet for equal edges")
out += [""]

out += ["* cross-couple the nand pair",
        "* The hold side is released by p1e itself, so p2 opens only once the feedback switch is closed."]
out += nand("clk_bar", "hold_done", "sample_n", "sample_stack")
out += nand("p1e_seen", "sample_done", "hold_n", "hold_stack")
out += [""]

out += ["* drive p1e and p1eb from the clock",
        "* These two swing rail to rail, because a step of a clock rail would reach the top plate through the",
        "* feedback switch and its dummy while the output settles. Their devices sit on body_low instead.",
        "* Each output stage has split gates. The skewed predrivers switch on the incoming driver device",
        "* before the outgoing one lets go, so gate coupling cannot push the output far past a rail."]
out += inv("clk", "early", 0.8, 1.6, 0.15, "drives the p1e stage", "twice the nfet for equal edges")
out += inv("clk_bar", "early_pass", 0.8, 1.6, 0.15, "drives the p1eb stage", "twice the nfet for equal edges")
out += stage("early", "p1e", 2, 4, 45, "vdd")
out += stage("early_pass", "p1eb", 1.5, 3, 30, "vdd")
out += [""]

out += ["* sense p1e at its pin",
        "* Only the edges that follow p1e closing are slow. p2 then stays closed for about 1 ns at tt after",
        "* p1e closes, which lets the top plate move while the bottom plate is still driven."]
out += slow_fall("p1e", "p1e_low", 1, "the p1e to p2 overlap")
out += slow_rise("p1e_low", "p1e_high", 1, "the p1e to p2 overlap")
out += slow_fall("p1e_high", "p1e_seen", 1, "the p1e to p2 overlap")
out += [""]

out += ["* delay p1 behind the latch"]
out += inv("sample_n", "sample", 0.5, 1, 0.15, "one stage load", "twice the nfet for equal edges")
out += slow("sample", "sample_slow", 0.5, "the p1e to p1 delay")
out += slow("sample_slow", "late_slow", 0.5, "the p1e to p1 delay")
out += inv("late_slow", "late_n", 0.5, 1, 0.15, "restores the edge", "twice the nfet for equal edges")
out += inv("late_n", "late", 0.5, 1, 0.15, "one stage load", "twice the nfet for equal edges")
out += [""]

out += ["* drive p1 and p1b"]
out += tgate("late_n", "late_pass")
out += stage("late", "p1", 2, 4, 40)
out += stage("late_pass", "p1b", 2, 4, 40)
out += [""]

out += ["* drive p2 and p2b"]
out += inv("hold_n", "hold", 0.5, 1, 0.15, "one stage load", "twice the nfet for equal edges")
out += tgate("hold_n", "hold_pass")
out += stage("hold", "p2", 2, 4, 40)
out += stage("hold_pass", "p2b", 2, 4, 40)
out += [""]

out += ["* delay the feedback",
        "* The p1 and p2 feedback is taken ahead of the output stages. Their delays match, so the gaps",
        "* at the pins follow the long-channel inverters below."]
out += slow("late_n", "done_slow", 0.7, "the p1 to p2 gap")
out += slow("done_slow", "sample_done", 0.7, "the p1 to p2 gap")
out += slow("hold_n", "hold_slow", 0.6, "the p2 to p1 gap")
out += slow("hold_slow", "hold_done", 0.6, "the p2 to p1 gap")
out += ["", ".ends fh_clkgen"]

# Write the netlist, or only check that the committed one is current
text = "\n".join(out) + "\n"
if "--check" in sys.argv[1:]:
    if not TARGET.exists() or TARGET.read_text() != text:
        print("gen_clkgen.py: circuits/fh_clkgen.spice is stale, run make circuits", file=sys.stderr)
        sys.exit(1)
    print("gen_clkgen.py: circuits/fh_clkgen.spice is current")
else:
    TARGET.write_text(text)
    print(f"gen_clkgen.py: wrote {TARGET.name} with {count[0]} devices")
