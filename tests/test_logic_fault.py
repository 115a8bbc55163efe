"""Planted stuck-flag bug against the logic bench's stuck cases"""

import shutil
import subprocess

from benches import logic

ROOT = logic.ROOT
PATCH = ROOT / "tests" / "faults" / "zcal_stuck_sum.patch"
STUCK_CASES = 20


def build_copy(folder, patch=None):
    """Copy the RTL, its benches and the Makefile, apply the patch if any, and build the training program."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
        assert applied.returncode == 0, f"patch did not apply:\n{applied.stdout}{applied.stderr}"
    print(f"building {folder.name} with make logic", flush=True)
    built = subprocess.run(["make", "-s", "-C", str(folder), "logic"], capture_output=True, text=True)
    assert built.returncode == 0, f"make logic failed in {folder}:\n{built.stdout}{built.stderr}"
    program = folder / "build" / "logic" / "train"
    assert program.is_file()
    return program


def run_group(program, workdir, group):
    """One group of the logic bench's cases on a built training program, in a new folder."""
    workdir.mkdir()
    print(f"running the {group} cases with {program}", flush=True)
    return logic.run_cases(workdir, program, (group,))


def test_stuck_cases_catch_a_flag_on_the_sum(tmp_path):
    # Pass the unpatched copy first, so that a failing patched copy owes it to the planted bug
    clean = run_group(build_copy(tmp_path / "clean"), tmp_path / "clean_run", "stuck")
    assert clean.cases == STUCK_CASES
    assert clean.failures == 0

    patched = run_group(build_copy(tmp_path / "patched", PATCH), tmp_path / "patched_run", "stuck")
    assert patched.cases == STUCK_CASES
    assert patched.failures > 0
