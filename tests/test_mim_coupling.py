"""Tests of the Miller capacitor's plate coupling."""

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import mim_coupling  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "mim_known"


def test_known_couplings_add_up_with_their_prefixes():
    width, length, beside, plates = mim_coupling.plate_coupling(KNOWN)
    assert (width, length) == ("10u", "10u")
    assert beside == pytest.approx(12.5)
    assert plates == pytest.approx(9.3)


def test_net_order_does_not_matter():
    text = "C0 b a 3f\nC1 a b 4f\nC2 a c 5f\n"
    assert mim_coupling.coupling(text, "a", "b") == pytest.approx(7.0)
    assert mim_coupling.coupling(text, "b", "a") == pytest.approx(7.0)


def test_missing_file_fails(tmp_path):
    shutil.copy(KNOWN / "mim_alone.spice", tmp_path)
    with pytest.raises(mim_coupling.Unreadable):
        mim_coupling.plate_coupling(tmp_path)


def test_garbled_value_fails(tmp_path):
    shutil.copy(KNOWN / "mim_alone.spice", tmp_path)
    (tmp_path / "plates_alone.spice").write_text("C0 top bottom nine_femto\n")
    with pytest.raises(mim_coupling.Unreadable):
        mim_coupling.plate_coupling(tmp_path)


def test_no_coupling_fails(tmp_path):
    shutil.copy(KNOWN / "mim_alone.spice", tmp_path)
    (tmp_path / "plates_alone.spice").write_text("C0 top VSUBS 2f\n")
    with pytest.raises(mim_coupling.Unreadable):
        mim_coupling.plate_coupling(tmp_path)


def test_script_exits_non_zero_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "mim_coupling.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
