"""make records: run the long records on the extracted core and write doc/records.rst with its plots."""

import argparse
import os
import sys
import time
from pathlib import Path

from .. import spice
from .plots import write_plots
from .report import current_run, report
from .runs import cpu_seconds, run_all, tasks
from .settings import BUILD, MISMATCH_SEEDS, RECORDS, ROOT, TRIAL


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m geoladder.records",
                                     description="Long records of the filter on transistors and with the model; "
                                                 "writes doc/records.rst.")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--only", action="append", choices=RECORDS, help="run this record alone (repeatable)")
    parser.add_argument("--seeds", type=int, default=MISMATCH_SEEDS, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--output", type=Path,
                        help="folder of the report and its plots/; doc/ for a whole run, build/records/trial otherwise")
    args = parser.parse_args(argv)
    only = tuple(args.only or RECORDS)
    if not 1 <= args.seeds <= MISMATCH_SEEDS:
        parser.error(f"--seeds must lie from 1 to {MISMATCH_SEEDS}")
    whole = set(only) == set(RECORDS) and args.seeds == MISMATCH_SEEDS
    output = args.output or (ROOT / "doc" if whole else TRIAL)

    # Inside a sign-off bench the environment's header would replace every corner of these records.
    if "SIGNOFF_HEADER" in os.environ:
        parser.error("the records run outside the sign-off; unset SIGNOFF_HEADER")
    try:
        spice.cell_includes(extracted=True)
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    run = current_run()
    wall, cpu = time.monotonic(), cpu_seconds()
    results = run_all(tasks(args.build, only, args.seeds), args.workers)
    wall, cpu = time.monotonic() - wall, cpu_seconds() - cpu

    write_plots(results, output / "plots")
    path = output / "records.rst"
    path.write_text(report(results, only, args.seeds, args.workers, wall, cpu, run))
    failed = [result for result in results if result.error]
    print(f"records: {len(results)} runs, {len(failed)} failed, {wall / 60:.1f} min wall, {cpu / 3600:.2f} CPU-hours; "
          f"see {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
