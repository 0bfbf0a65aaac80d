#!/usr/bin/env python3
"""Write layout/cdac_bridges.json, the bridges resized from the extracted array.

usage: layout/cdac_bridges.py EXTRACTED ARRANGEMENT OUTPUT
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis.cdac_extraction import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(["bridges"] + sys.argv[1:]))
