#!/usr/bin/env python3
"""Duty of the slicer bench's clock, read from the raw file its deck writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cauxo import slicer, post  # noqa: E402


def main(argv=None):
    return post.run(__doc__, "slicer_post", "slicer.raw", slicer.figures, slicer.format_figures,
                    (slicer.SlicerBenchError,), argv)


if __name__ == "__main__":
    sys.exit(main())
