import math
import os
import sys
from pathlib import Path


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise ValueError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def run(main, argv=None):
    """Print the figures and comment lines that main returns, or fail.

    Nothing is printed until every figure is known, so a failure never
    leaves part of the figures on stdout.
    """
    name = Path(sys.argv[0]).stem
    try:
        figures, comments = main(argv)
        for figure, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"{figure} came out as {value}")
    except (OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in comments:
        print(f"* {line}")
    for figure, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{figure} = {text}")
    return 0
