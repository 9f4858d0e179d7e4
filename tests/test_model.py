"""Tests of the sample-and-hold model's testbench, on the model and on planted bugs."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = ("fh_model.sv", "fh_model_tb.sv")

CHECK = re.compile(r"^(\w+) +expected +(\S+) +measured +(\S+) +tolerance +(\S+) +(pass|FAIL)$")
SUMMARY = re.compile(r"^fh_model_tb: (\d+) checks, (\d+) failed, (PASS|FAIL)$")
NOTES = [re.compile(pattern) for pattern in (
    r"^fh_model_tb: beta \S+, step \S+ ns$",
    r"^unknown output first read at \S+ ns$",
    r"^\S+fh_model_tb\.sv:\d+: \$finish called at \d+ \(1ps\)$",
    r"^FATAL: \S+fh_model_tb\.sv:\d+: fh_model_tb: FAIL$",
    r"^\s+Time: \d+\s+Scope: fh_model_tb$",
)]

# Checks that each planted bug must fail
BUGS = {
    "model_slow_gbw_quartered.patch": ["slow_small_settle_ns"],
    "model_no_gain_error.patch": ["fast_held_v", "slow_held_v"],
    "testbench_clock_unknown.patch": ["unknown_output_reads"],
}


def run_testbench(folder, build):
    """Compile and run the testbench in Icarus and return its exit code and its checks."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    build.mkdir(parents=True, exist_ok=True)

    # Compile the model and its testbench
    image = build / "fh_model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(folder / name) for name in SOURCES]
    print("compiling", folder)
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"iverilog could not compile {folder}:\n{done.stdout}{done.stderr}")

    # Run it and read every line
    print("running the testbench in Icarus")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=build, capture_output=True, text=True, timeout=600)
    checks, summary = {}, None
    for line in done.stdout.splitlines():
        print(line)
        found = CHECK.match(line)
        if found:
            if found[1] in checks:
                pytest.fail(f"check {found[1]} is printed twice")
            checks[found[1]] = found[5]
        elif SUMMARY.match(line):
            summary = SUMMARY.match(line)
        elif not any(note.match(line) for note in NOTES):
            pytest.fail(f"the testbench printed a line that is not understood: {line!r}")
    if summary is None:
        pytest.fail(f"the testbench printed no summary:\n{done.stdout}{done.stderr}")
    if int(summary[1]) != len(checks):
        pytest.fail(f"the summary counts {summary[1]} checks, but {len(checks)} were printed")
    failed = sorted(name for name, verdict in checks.items() if verdict == "FAIL")
    if int(summary[2]) != len(failed):
        pytest.fail(f"the summary counts {summary[2]} failures, but {len(failed)} were printed")
    return done.returncode, checks, failed


def test_model_passes(tmp_path):
    code, checks, failed = run_testbench(ROOT / "model", tmp_path / "build")
    assert failed == [], f"failed checks: {failed}"
    assert code == 0
    assert len(checks) >= 11
    print(f"{len(checks)} checks pass")


@pytest.mark.parametrize("case", sorted(BUGS))
def test_planted_bug_fails(tmp_path, case):
    patch_file = CASES / case
    if not patch_file.exists():
        pytest.fail(f"{patch_file} is missing")
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")

    # Apply the bug to a copy of the model
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    for name in SOURCES:
        shutil.copy(ROOT / "model" / name, copy / "model" / name)
    print("applying", case)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(patch_file)],
                          capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        pytest.fail(f"{case} does not apply:\n{done.stdout}{done.stderr}")

    code, checks, failed = run_testbench(copy / "model", tmp_path / "build")
    for name in BUGS[case]:
        assert name in checks, f"check {name} was not run"
        assert checks[name] == "FAIL", f"check {name} passed with {case} applied"
    assert code != 0, "the testbench exited with 0 despite failed checks"
    print(f"{case}: {', '.join(failed)} fail")
