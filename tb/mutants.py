import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("rtl", "tb", "hilat")
FITS = "tests/cases/fit_*.json"
PATCHES = "tests/cases/logic_*.patch"
FIRST_LINE = "Deliberate test bug"
SHOWN = 3                  # failures printed for each case


class MutantError(RuntimeError):
    pass


def header(patch):
    """Cases to run and the failure text that must appear, from the lines above the diff."""
    lines = patch.read_text().splitlines()
    if not lines or not lines[0].startswith(FIRST_LINE):
        raise MutantError(f"{patch.name} does not begin by saying that it is a deliberate test bug")
    fields = {}
    for line in lines:
        if line.startswith("--- "):
            break
        key, _, value = line.partition(": ")
        if key in ("Cases", "Fails"):
            fields[key] = value.strip()
    if not fields.get("Cases") or not fields.get("Fails"):
        raise MutantError(f"{patch.name} has no Cases or no Fails line above its diff")
    return [name.strip() for name in fields["Cases"].split(",")], fields["Fails"]


def bench_on_copy(cases, patch=None):
    """Failures by case of the logic bench run in a copy of the tree, with the patch applied first."""
    with tempfile.TemporaryDirectory(prefix="logic_mutant_") as folder:
        copy = Path(folder)
        for name in COPIED:
            shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        (copy / "tests" / "cases").mkdir(parents=True)
        for fit in ROOT.glob(FITS):
            shutil.copy(fit, copy / "tests" / "cases")

        if patch is not None:
            applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                                     capture_output=True, text=True)
            if applied.returncode != 0:
                raise MutantError(f"{patch.name} does not apply: {applied.stdout.strip()} {applied.stderr.strip()}")

        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, "tb/run.py", "--cases", ",".join(cases)], cwd=copy, env=env,
                              capture_output=True, text=True)
        summary = copy / "runs" / "logic" / "logic_bench.json"
        if done.returncode != 0 or not summary.exists():
            raise MutantError(f"the bench could not run on the copy: {done.stderr.strip() or done.stdout.strip()}")
        results = json.loads(summary.read_text())
    missing = [name for name in cases if name not in results]
    if missing:
        raise MutantError(f"the bench has no case {missing[0]}")
    return {name: results[name] for name in cases}


def main():
    parser = argparse.ArgumentParser(description="Logic bench on copies of the tree with deliberate test bugs")
    parser.parse_args()
    patches = sorted(ROOT.glob(PATCHES))
    if not patches:
        print(f"no patch matches {PATCHES}", file=sys.stderr)
        return 1

    try:
        plans = {patch: header(patch) for patch in patches}
        every_case = sorted({name for cases, _ in plans.values() for name in cases})
        started = time.monotonic()
        clean = bench_on_copy(every_case)
    except MutantError as error:
        print(f"mutant run could not start: {error}", file=sys.stderr)
        return 1
    failed = [name for name, failures in clean.items() if failures]
    print(f"clean copy, {len(every_case)} cases: {len(failed)} failed ({time.monotonic() - started:.0f} s)")
    for name in failed:
        print(f"  {name}: {clean[name][0]}")

    caught = 0
    for patch, (cases, expected) in plans.items():
        started = time.monotonic()
        try:
            results = bench_on_copy(cases, patch)
        except MutantError as error:
            print(f"{patch.name}: could not run ({error})")
            continue
        hit = any(expected in failure for failures in results.values() for failure in failures)
        caught += hit
        print(f"{patch.name}: {'caught' if hit else 'NOT CAUGHT'} by \"{expected}\" "
              f"({time.monotonic() - started:.0f} s)")
        for name, failures in results.items():
            print(f"  {name}: {len(failures)} failed checks")
            for failure in failures[:SHOWN]:
                print(f"    {failure}")
            if len(failures) > SHOWN:
                print(f"    and {len(failures) - SHOWN} more")

    print(f"mutants = {len(plans)}")
    print(f"caught = {caught}")
    print(f"clean_failures = {len(failed)}")
    return 0 if caught == len(plans) and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
