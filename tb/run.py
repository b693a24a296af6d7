import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

# Bytecode caches would land in the checkout, outside the run folder.
sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "hilat_logic"


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "runs" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def command(args, log):
    with open(log, "w") as handle:
        done = subprocess.run(args, stdout=handle, stderr=subprocess.STDOUT, cwd=log.parent)
    if done.returncode != 0:
        raise BenchError(f"{args[0]} exited with {done.returncode}, see {log}")
    return log.read_text()


# RESET TEST

def reset_test(folder):
    if not RTL:
        raise BenchError("no RTL in rtl/")
    image = folder / "reset_test.vvp"
    command(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", *map(str, RTL),
             str(TB / "reset_test.sv")], folder / "reset_build.log")
    text = command(["vvp", "-n", str(image)], folder / "reset_test.log")
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"no reset_unknowns line in {folder / 'reset_test.log'}")
    return int(found[0])


# CLOSED-LOOP BENCH

def logic_bench(folder, cases):
    from cocotb_tools.runner import get_runner

    for path in (TB, ROOT):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    summary = folder / "logic_bench.json"
    summary.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder / "sim_build",
                 always=True, log_file=folder / "logic_build.log")
    env = {"LOGIC_SUMMARY": str(summary), "PYTHONDONTWRITEBYTECODE": "1"}
    if cases:
        env["LOGIC_CASES"] = cases
    runner.test(test_module="logic_bench", hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                extra_env=env, log_file=folder / "logic_bench.log")
    if not summary.exists():
        raise BenchError(f"the bench wrote no summary, see {folder / 'logic_bench.log'}")
    results = json.loads(summary.read_text())
    if not results:
        raise BenchError("the bench ran no case")
    return results


def main():
    parser = argparse.ArgumentParser(description="Hilat logic bench and reset test")
    parser.add_argument("--cases", help="comma-separated case names, for debugging only")
    args = parser.parse_args()
    folder = run_folder()
    try:
        results = logic_bench(folder, args.cases)
        unknowns = reset_test(folder)
    except (BenchError, RuntimeError, OSError, ImportError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    failed = {name: failures for name, failures in results.items() if failures}
    print(f"failures = {len(failed)}")
    print(f"cases = {len(results)}")
    for name, failures in failed.items():
        print(f"# {name}: {failures[0]}" + (f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""))
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
