#!/usr/bin/env python3
"""Figures of the bypass bench, read from the raw file its deck writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cauxo import bypass, post  # noqa: E402


def main(argv=None):
    return post.run(__doc__, "bypass_post", "bypass.raw", bypass.figures, bypass.format_figures,
                    (bypass.BypassBenchError,), argv)


if __name__ == "__main__":
    sys.exit(main())
