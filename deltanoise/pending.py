"""Pending list rule."""

import re
import sys
from pathlib import Path

DEFAULT = "signoff/pending"
UNBUILT = "unbuilt"
ACCURACY_CHECKS = ("reference", "arcs")
ACCURACY_ROWS = ("noise_", "stage_delay_", "paths_")


def matches(pattern, name):
    return re.fullmatch(re.escape(pattern).replace(r"\*", ".*"), name) is not None


def spec_row_is_accuracy(item):
    # A pattern such as "no*" can still cover an accuracy row, so compare its head both ways.
    if "*" not in item:
        return item.startswith(ACCURACY_ROWS)
    head = item.split("*", 1)[0]
    return any(prefix.startswith(head) or head.startswith(prefix) for prefix in ACCURACY_ROWS)


def judge(key):
    """Why a well-formed key may not stand on the list, or None."""
    name, check, item = (key.split(":", 2) + [None])[:3]
    if name == UNBUILT:
        return None
    if any(matches(check, accuracy) for accuracy in ACCURACY_CHECKS):
        return f"names the accuracy check {check}"
    if matches(check, "spec") and spec_row_is_accuracy("*" if item is None else item):
        return f"names the accuracy gate spec:{item or '*'}"
    return None


def garbled(line, key, reason):
    if line[0].isspace():
        return "the line has no key"
    if ":" not in key:
        return f"the key {key} has no colon"
    if "" in key.split(":", 2):
        return f"the key {key} has an empty part"
    if len(reason.strip(" \t\r|#").split()) < 3:
        return f"the reason of {key} has fewer than three words"
    return None


def check(path):
    """Each row as (line number, key, reason, problem), with None for a row that may stand."""
    rows = []
    seen = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, reason = (line.split(None, 1) + [""])[:2]
        problem = garbled(line, key, reason.strip()) or judge(key)
        if problem is None and key in seen:
            problem = f"the key {key} stands twice"
        seen.add(key)
        rows.append((number, key, reason.strip(), problem))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m deltanoise.pending [signoff/pending]")
        return 2
    path = Path(argv[0] if argv else DEFAULT)

    # Read the list
    try:
        rows = check(path)
    except OSError as error:
        print(f"PENDING FAIL: cannot read {path} ({error.strerror})")
        return 1

    # Print every row
    for number, key, reason, problem in rows:
        print(f"{'ok' if problem is None else 'FAIL':<5}{path}:{number}  {key}  {reason}")
        if problem:
            print(f"     {problem}")

    # Give the verdict
    failed = sum(problem is not None for *_, problem in rows)
    if failed:
        print(f"PENDING FAIL: {failed} of {len(rows)} rows of {path} may not stand")
        return 1
    print(f"PENDING PASS: {len(rows)} rows of {path}, none names an accuracy check")
    return 0


if __name__ == "__main__":
    sys.exit(main())
