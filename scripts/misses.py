"""Compare a test log's failures with the listed misses.

Fails when the log has no summary line, when the summary disagrees with the
failure lines, or when a failure is not listed. Listed misses are printed.
"""
import re
import sys


def read_misses(path):
    with open(path) as handle:
        return {line.strip() for line in handle if line.strip() and not line.startswith("#")}


def main(log_path, misses_path):
    with open(log_path) as handle:
        lines = handle.read().splitlines()
    failures = [re.sub(r"^FAIL at [0-9.]+ ns: ", "", line) for line in lines if line.startswith("FAIL")]
    summary = [line for line in lines if re.fullmatch(r"failures = \d+", line)]
    if len(summary) != 1:
        print(f"{log_path}: no single 'failures = N' line, so the test did not finish")
        return 1
    if int(summary[0].split("=")[1]) != len(failures):
        print(f"{log_path}: summary and failure lines disagree")
        return 1
    misses = read_misses(misses_path)
    unlisted = [failure for failure in failures if failure not in misses]
    for failure in failures:
        print(("listed miss: " if failure in misses else "FAILURE: ") + failure)
    print(f"{len(failures)} failures, {len(failures) - len(unlisted)} of them listed misses")
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
