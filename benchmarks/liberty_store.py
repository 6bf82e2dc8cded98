"""Liberty parse and store benchmark."""

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deltanoise import kit


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the kit Liberty parse against the stored parse.")
    parser.add_argument("--folder", default="build/benchmark/liberty_store")
    args = parser.parse_args(argv)

    # Store into a scratch folder of its own
    folder = (ROOT / args.folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    os.environ["DELTANOISE_LIBERTY"] = str(folder)
    print(f"{'corner':<8} {'MB':>6} {'parse s':>8} {'store s':>8} {'read back s':>12}")
    for name in kit.CORNERS:
        path = kit.liberty_path(name)

        # Parse the text as every process did before the store
        start = time.perf_counter()
        library = kit.parse_liberty(path.read_text())
        parsed = time.perf_counter() - start

        # Parse and store once, then read the six cells back as a new process would
        start = time.perf_counter()
        kit.StoredLiberty(path)
        stored = time.perf_counter() - start
        start = time.perf_counter()
        cells = [kit.StoredLiberty(path).cell(cell) for cell in kit.CELLS]
        read = time.perf_counter() - start
        if cells != [library.one("cell", cell) for cell in kit.CELLS]:
            print(f"{name}: the stored cells differ from the parse", file=sys.stderr)
            return 1
        print(f"{name:<8} {path.stat().st_size / 1e6:>6.1f} {parsed:>8.2f} {stored:>8.2f} {read:>12.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
