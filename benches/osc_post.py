#!/usr/bin/env python3
"""Figures of the osc bench, read from the raw file its deck writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cauxo import osc, post  # noqa: E402


def main(argv=None):
    return post.run(__doc__, "osc_post", "osc.raw", osc.figures, osc.format_figures,
                    (osc.OscBenchError,), argv)


if __name__ == "__main__":
    sys.exit(main())
