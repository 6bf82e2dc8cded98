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
        # Group the runs without a fault by their own names, because they run apart from each other
        print("fault entries and runs without a fault, each from its first command to its last file; the spans overlap")
        print(f"{'fault entry or run':<24} {'seconds':>8}")
        entries = {}
        for path in sorted(faults.iterdir()):
            files = [file for file in path.rglob("*") if file.is_file()] if path.is_dir() else [path]
            name = path.name if path.is_dir() else path.name.split(".")[0]
            entries.setdefault(name, []).extend(files)
        for name, files in sorted(entries.items(), key=lambda item: (item[0].startswith("clean"), item[0])):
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
