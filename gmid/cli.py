"""Command-line pieces shared by the sweep and the gate-delay runs."""

import sys
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import kit, spice
from .lookup import DEFAULT_ROOT


def add_common(parser):
    parser.add_argument("--kit", default=None, help="kit name under $PDK_ROOT (default $PDK, else sky130A)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default=DEFAULT_ROOT)
    parser.add_argument("--keep", action="store_true", help="keep the ngspice work folders")


def kit_name(parser, program, options):
    """The kit named by the options, or exit with a clear message when it is not installed."""
    name = options.kit or kit.default_kit()
    try:
        kit.model_library(name)
    except kit.KitError as error:
        parser.exit(2, f"{program}: error: {error}\n")
    return name


def run_jobs(work, jobs, workers, program, label, done):
    """Runs work(*job) for each job on a process pool and returns how many failed.

    label(job) names a job in messages, done(job, result) is printed when it succeeds.
    """
    failures = 0
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(work, *job): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            try:
                result = future.result()
            except (spice.SpiceError, kit.KitError, OSError) as error:
                failures += 1
                print(f"{program}: {label(job)} failed: {error}", file=sys.stderr)
                continue
            print(done(job, result))
    return failures
