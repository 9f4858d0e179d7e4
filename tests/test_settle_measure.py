"""Tests of the settle bench's measurements on a behavioural sample-and-hold with known answers."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def vref_level():
    """The bench's vref, where the toy's output rests in the sample phase."""
    found = re.search(r"(?m)^\.param vref_level=([0-9.]+)$", (ROOT / "benches" / "supplies.inc").read_text())
    if not found:
        pytest.fail("benches/supplies.inc sets no vref_level")
    return float(found[1])

# Two stress devices of 125 % and 110 %, in either order
STRESS = {"125": "XMhigh peak vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
          "110": "XMlow middle vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"}


# A diffusion 0.3 V and a well diode 0.45 V below their bodies
JUNCTIONS = ["Bbelow below vss V={-0.3}", "Blower lower vss V={-0.45}",
             "XMforward below vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XDforward vss lower sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=4"]

# A feedback switch at 115 % and its dummy at 105 %
SAMPLER = ["* Toy top-plate devices with known terminal voltages", ".subckt fh_sampler vdd vss bot top out p1e p1eb",
           "Bhigh high vss V={1.15*v(vdd)}", "Blow low vss V={1.05*v(vdd)}",
           "XMfb high vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
           "XMdum low vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
           ".ends fh_sampler", ""]


def bootstrap(order):
    lines = ["* Toy switch with known terminal voltages", ".subckt fh_bootstrap vdd vss in out on onb",
             "Bpeak peak vss V={1.25*v(vdd)}", "Bmiddle middle vss V={1.1*v(vdd)}"]
    return "\n".join(lines + [STRESS[key] for key in order] + JUNCTIONS + [".ends fh_bootstrap", ""])


def figures(tmp_path, params, order=("125", "110")):
    """Run the settle deck on the toy circuit and return its printed figures."""
    for tool in ("ngspice",):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    if not MODELS.exists():
        pytest.fail(f"the kit's models are missing: {MODELS}")

    # Lay out the toy circuits and the generated includes
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "toy_hold.spice", circuits / "fujara_hold.spice")
    (circuits / "fh_bootstrap.spice").write_text(bootstrap(order))
    (circuits / "fh_sampler.spice").write_text("\n".join(SAMPLER))
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in ("settle.sp", "supplies.inc", "adc.inc"):
        shutil.copy(ROOT / "benches" / name, benches / name)
    generator = [sys.executable, str(ROOT / "benches" / "gen_settle.py"), "--circuits", str(circuits), "--out", str(benches)]
    subprocess.run(generator, check=True, capture_output=True)

    # Load the models and the toy's switch, and set the test's parameters
    deck = (benches / "settle.sp").read_text()
    extra = f".lib {MODELS} tt\n.include ../circuits/fh_bootstrap.spice\n.include ../circuits/fh_sampler.spice\n.param vdd=1.8\n" + "".join(
        f".param {name}={value}\n" for name, value in params.items())
    deck = deck.replace(".control", extra + ".control", 1)
    (benches / "settle.sp").write_text(deck)
    (benches / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    print("running ngspice on the toy sample-and-hold with", params)
    done = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=benches, capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    wanted = {"settle_ns", "settle_up_ns", "settle_down_ns", "error_mv", "idd_ma", "stress_pct", "sampler_stress_pct",
              "bootstrap_power_up_v"}
    assert done.returncode == 0 and wanted <= found.keys(), done.stdout[-3000:] + done.stderr[-3000:]
    return {name: float(found[name]) for name in wanted}


def settling(tau, step, final):
    band = min(1e-3 * final, 0.8e-3)
    return tau * math.log(step / band) * 1e9


def test_worse_step_is_the_slower_fall(tmp_path):
    found = figures(tmp_path, {"up_tau": "3n", "down_tau": "6n"})
    assert found["settle_up_ns"] == pytest.approx(settling(3e-9, 0.75, 1.3), abs=0.3)
    # The step down starts from vref, where the sample phase leaves the output
    assert found["settle_down_ns"] == pytest.approx(settling(6e-9, vref_level() - 0.5, 0.5), abs=0.3)
    assert found["settle_ns"] == pytest.approx(settling(6e-9, vref_level() - 0.5, 0.5), abs=0.3)
    assert found["error_mv"] < 0.1
    assert found["idd_ma"] == pytest.approx(1.8 / 4.5e3 * 1e3 + 0.01, abs=0.002)
    assert found["stress_pct"] == pytest.approx(125, abs=0.5)
    assert found["sampler_stress_pct"] == pytest.approx(115, abs=0.5)
    assert found["bootstrap_power_up_v"] == pytest.approx(0.45, abs=0.005)


def test_worse_step_is_the_slower_rise(tmp_path):
    found = figures(tmp_path, {"up_tau": "4n", "down_tau": "3n"}, order=("110", "125"))
    assert found["settle_ns"] == pytest.approx(settling(4e-9, 0.75, 1.3), abs=0.3)
    assert found["stress_pct"] == pytest.approx(125, abs=0.5)


def test_step_down_is_held_to_a_tenth_of_a_percent(tmp_path):
    # Settle into 0.8 mV in about 38.5 ns, but into 0.5 mV, 0.1 % of 0.5 V, only after 40 ns
    tau = 38.5e-9 / math.log((vref_level() - 0.5) / 0.8e-3)
    found = figures(tmp_path, {"up_tau": "3n", "down_tau": f"{tau:.4e}"})

    # The sample phase before the step leaves a little of the 1.3 V hold on the toy's output
    step = vref_level() - 0.5 + 0.75 * math.exp(-50e-9 / tau)
    assert settling(tau, step, 1.3) < 40
    assert found["settle_down_ns"] == pytest.approx(settling(tau, step, 0.5), abs=0.3)
    assert found["settle_ns"] > 40


def test_partial_capture_shows_in_the_held_error(tmp_path):
    # A sample phase that takes 95 % of each change leaves 40 mV after a 0.8 V step
    found = figures(tmp_path, {"capture_tau": f"{49.8e-9 / math.log(20):.4e}"})
    assert found["error_mv"] == pytest.approx(40, abs=1.5)
