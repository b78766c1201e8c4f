"""Logic bench: cases around the loop model, and the reset test"""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "benches" / "logic"
sys.path[:0] = [str(ROOT), str(CASES_DIR)]

from hyarin import cosim  # noqa: E402

CASES = ("lock_and_loss_of_lock", "calibration_cannot_succeed", "no_band_reaches_n",
         "end_band_accepted", "band_search_within_divider_range", "ndiv_refused",
         "write_during_band_search", "wake_without_band_search", "wake_corrects_drift",
         "ndiv_written_in_standby",
         "recalibrate_in_standby", "reset_in_standby", "div_edge_sweep", "noisy_comparator",
         "wake_lock_after_shortest_standby", "wake_lock_after_longest_standby",
         "reference_stopped", "register_writes", "wake_at_end_codes")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", default=str(ROOT / "tests" / "cases" / "blocks_tt.json"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = tuple(options.case or CASES)
    started = time.time()

    # Build the RTL once
    print(f"logic: building rtl/ in {folder}", flush=True)
    runner = cosim.build(folder)
    build_dir = str(folder / "sim_build")
    quiet = {"COCOTB_LOG_LEVEL": "CRITICAL", "GPI_LOG_LEVEL": "ERROR"}

    # Reset test
    print("logic: reset test", flush=True)
    reset_path = folder / "reset.json"
    reset_path.unlink(missing_ok=True)
    runner.test(test_module="reset_check", hdl_toplevel=cosim.TOP, test_dir=str(folder),
                build_dir=build_dir, seed=1, results_xml=str(folder / "reset_results.xml"),
                extra_env={**quiet, "HYARIN_LOGIC_RESET": str(reset_path)})
    reset = json.loads(reset_path.read_text()) if reset_path.exists() else None

    # Cases around the model
    print(f"logic: {len(cases)} cases around the model, blocks {options.blocks}", flush=True)
    if not Path(options.blocks).exists():
        print(f"logic: {options.blocks} is missing, so no case can run", flush=True)
    results_path = folder / "cases.jsonl"
    results_path.unlink(missing_ok=True)
    tracebacks = folder / "tracebacks.log"
    tracebacks.unlink(missing_ok=True)
    runner.test(test_module="loop_cases", testcase=list(cases), hdl_toplevel=cosim.TOP,
                test_dir=str(folder), build_dir=build_dir, seed=1,
                results_xml=str(folder / "cases_results.xml"),
                extra_env={**quiet, "HYARIN_LOGIC_RESULTS": str(results_path),
                           "HYARIN_LOGIC_TRACEBACKS": str(tracebacks),
                           "HYARIN_LOGIC_BLOCKS": str(Path(options.blocks).resolve())})
    results = {}
    if results_path.exists():
        for line in results_path.read_text().splitlines():
            row = json.loads(line)
            results[row["case"]] = row

    # Report every case; one that left no result did not run and counts as failed
    print("logic: results", flush=True)
    failures = 0
    for name in cases:
        row = results.get(name)
        if row is None:
            failures += 1
            print(f"  {name:34s} FAIL (did not run)")
        else:
            failures += not row["passed"]
            print(f"  {name:34s} {'pass' if row['passed'] else 'FAIL'}  {row['detail']}")
    if reset is None:
        print("  reset test did not run")
    else:
        print(f"  reset test: {reset['unknown_outputs']} of {reset['output_bits']} output bits unknown")

    if tracebacks.exists():
        print(f"logic: tracebacks of the failed cases are in {tracebacks}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {time.time() - started:.1f} s wall, {cpu.ru_utime + cpu.ru_stime:.1f} s CPU")
    print(f"failures = {failures}")
    if reset is not None:
        print(f"unknown_outputs = {reset['unknown_outputs']}")
    sys.exit(0 if reset is not None and len(results) == len(cases) else 2)


if __name__ == "__main__":
    main()
