"""Rerun a signoff run's deck with more written out"""

import os
import pathlib
import shutil
import subprocess
import tempfile

import numpy


def rerun(run, deck, outputs, caller):
    """Run an edited copy of a run's deck beside copies of its netlists, and load the named output files."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        for name in run.iterdir():
            if name.is_file() and name.suffix in (".spice", ".txt"):
                shutil.copy(name, folder / name.name)
        (folder / "run.sp").write_text(deck)

        # Use the run's own ngspice settings, one thread among them
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.parents[2] / "spice"))
        print(f"{caller}: running ngspice on {run / 'run.sp'}")
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, check=True, capture_output=True)
        return [numpy.loadtxt(folder / name) for name in outputs]
