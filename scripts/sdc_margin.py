#!/usr/bin/env python3
"""The bitloop deck's margin against the core figures in flow/constraint.sdc."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dormsar.constraints import (LIBERTY_CORNERS, SDC, margins, read_constraints,  # noqa: E402
                                 read_deck_figures)
from dormsar.measure import RecordError  # noqa: E402


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not corner or not folder:
        raise RecordError("not run by signoff: SIGNOFF_CORNER or SIGNOFF_DIR unset")

    # The flow times no typical corner, so the constraints hold no figures for tt.
    if corner not in LIBERTY_CORNERS:
        print(f"sdc margin: the constraints hold no figures for {corner}")
        return

    try:
        log = (Path(folder) / "run.log").read_text(errors="replace")
        sdc = SDC.read_text()
    except OSError as error:
        raise RecordError(str(error)) from None
    found = margins(read_deck_figures(log), read_constraints(sdc), corner)
    for name, margin in found.items():
        print(f"margin_{name}_ns = {margin:.4f}")
    print(f"sdc_margin_ns = {min(found.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"sdc margin: {error}", file=sys.stderr)
        sys.exit(1)
