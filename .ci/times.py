"""Sign-off step times."""

import json
import sys
from pathlib import Path


def span(files):
    """Seconds from the first command file written to the last file written, from their stamps."""
    starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
    ends = [path.stat().st_mtime for path in files]
    if not starts:
        return None
    return max(ends) - min(starts)


def main(folder):
    folder = Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        print(f"times: {report} is missing, so sign-off's group times are unknown", file=sys.stderr)
        return 1
    checks = json.loads(report.read_text()).get("checks", {})

    # Print each group's time
    print(f"{'sign-off group':<24} {'status':<8} {'seconds':>8}")
    missing = []
    for name, check in checks.items():
        seconds = check.get("seconds")
        if not isinstance(seconds, (int, float)):
            missing.append(name)
            continue
        print(f"{name:<24} {check.get('status', '?'):<8} {seconds:>8.1f}")

    # Print each fault entry's time from its own folder
    faults = folder / "faults"
    if "faults" in checks and checks["faults"].get("status") != "n/a":
        if not faults.is_dir():
            print(f"times: {faults} is missing, so the fault entries' times are unknown", file=sys.stderr)
            return 1
        print(f"{'fault entry':<24} {'seconds':>8}")
        clean = [path for path in faults.rglob("*") if path.is_file() and path.relative_to(faults).parts[0].startswith("clean")]
        entries = [(path.name, [file for file in path.rglob("*") if file.is_file()])
                   for path in sorted(faults.iterdir()) if path.is_dir() and not path.name.startswith("clean")]
        for name, files in entries + [("(runs without a fault)", clean)]:
            seconds = span(files)
            if seconds is None:
                missing.append(f"fault {name}")
                continue
            print(f"{name:<24} {seconds:>8.1f}")
    if missing:
        print(f"times: no time for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/deltanoise"))
