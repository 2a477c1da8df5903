import sys

from frieze_tile.checks import CheckError


def judge_files(name, paths, judge, kept):
    """Exit status of a check of every layout in paths: 0 when all pass, 1 on a violation and 2
    when a layout cannot be judged. judge(path) gives the violations of one layout as lines, and
    kept says what the layouts keep when there is none."""
    if not paths:
        print(f"{name}: cannot check: no layout given", file=sys.stderr)
        return 2

    problems, failures = [], []
    for path in paths:
        try:
            problems.extend(judge(path))
        except CheckError as err:
            failures.append(str(err))
        except Exception as err:
            # an uncaught exception exits with 1, which would read as a violation
            failures.append(f"{path}: {type(err).__name__}: {err}")

    for problem in problems:
        print(f"{name}: {problem}")
    for failure in failures:
        print(f"{name}: cannot check: {failure}", file=sys.stderr)
    if failures:
        return 2
    if problems:
        return 1
    count = f"{len(paths)} layouts keep" if len(paths) > 1 else "1 layout keeps"
    print(f"{name}: {count} {kept}")
    return 0
