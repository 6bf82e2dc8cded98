"""Cold and warm sample benchmark."""

import argparse
import cProfile
import hashlib
import io
import os
import pstats
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(command, folder, echo):
    """Run a command in the scratch project, with its output kept in a log beside it."""
    start = time.monotonic()
    with open(folder / f"{command[0].rsplit('/', 1)[-1]}-{len(list(folder.glob('*.log')))}.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise SystemExit(f"{' '.join(command)} exited with {done.returncode}; see {log.name}")
    echo(f"  {seconds:.2f} s")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time a cold and a warm deltanoise sample side by side.")
    parser.add_argument("--net", default="tests/cases/victim_2agg.yaml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", type=int, default=120)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--folder", default="build/benchmark/warm_sample")
    parser.add_argument("--profile", type=int, default=25, help="functions to list from a profile of a third, warm run in one process")
    args = parser.parse_args(argv)

    # Start from a scratch project with the extracted cells only
    folder = (ROOT / args.folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    extracted = ROOT / "build" / "extracted"
    if not any(extracted.glob("*.spice")):
        raise SystemExit(f"{extracted} holds no netlist; run deltanoise extract first")
    shutil.copytree(extracted, folder / "build" / "extracted")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("DELTANOISE_")}
    os.environ.clear()
    os.environ.update(environment)
    command = [str(Path(sys.executable).parent / "deltanoise"), "sample", "--net", str((ROOT / args.net).resolve()),
               "--corner", args.corner, "--n", str(args.n), "--seed", str(args.seed), "--jobs", str(args.jobs)]

    # Time the cold run, then the warm run on its caches
    print(f"cold sample of {args.n} points on {args.jobs} workers, caches empty", flush=True)
    cold = run(command, folder, print)
    points = next((folder / "build" / "runs").rglob("points.csv"))
    first = hashlib.sha256(points.read_bytes()).hexdigest()
    print(f"warm sample of {args.n} points on {args.jobs} workers", flush=True)
    warm = run(command, folder, print)
    second = hashlib.sha256(points.read_bytes()).hexdigest()

    # Profile a third run in this process
    listing = ""
    if args.profile:
        os.chdir(folder)
        sys.path.insert(0, str(ROOT))
        from deltanoise import cli
        profile = cProfile.Profile()
        profile.enable()
        cli.main(command[1:] + ["--jobs", "1"])
        profile.disable()
        stream = io.StringIO()
        pstats.Stats(profile, stream=stream).sort_stats("cumulative").print_stats(args.profile)
        listing = stream.getvalue()

    print(listing)
    print(f"cold_seconds = {cold:.2f}")
    print(f"warm_seconds = {warm:.2f}")
    print(f"speedup = {cold / warm:.1f}")
    print(f"points_equal = {int(first == second)}")
    print(f"points_sha256 = {first[:12]}")
    return 0 if first == second else 1


if __name__ == "__main__":
    sys.exit(main())
