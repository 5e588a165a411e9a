from pathlib import Path

import pytest

from dormsar.measure import RecordError
from dormsar.model import noise_bench

CASES = Path(__file__).parent / "cases"


# case C2: the noise bench runs on the drawn core only
def test_extracted_core_is_taken():
    noise_bench().require_extracted_core(CASES / "core_extracted.spice")


def test_schematic_core_fails():
    with pytest.raises(RecordError, match="extracted preamplifier and latch"):
        noise_bench().require_extracted_core(CASES / "core_schematic.spice")


def test_missing_label_fails():
    with pytest.raises(RecordError, match="no net clkl"):
        noise_bench().require_extracted_core(CASES / "core_unlabelled.spice")


def test_missing_core_fails():
    with pytest.raises(RecordError, match="no subcircuit core"):
        noise_bench().require_extracted_core(CASES / "core_none.spice")
