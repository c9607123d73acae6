import pathlib

import pytest

from netlist_kit import ROOT, foreign_elements, kit_subcircuits, project_subcircuits

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "foreign_elements.sp"
BLOCKS = sorted((ROOT / "spice").glob("*.sp"))


@pytest.fixture(scope="module")
def known():
    return {**kit_subcircuits(), **project_subcircuits()}


def test_the_project_has_block_netlists():
    assert len(BLOCKS) >= 10


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.name)
def test_every_block_is_built_from_the_kit(path, known):
    assert foreign_elements(path.read_text(), known) == []


# THE CHECK ITSELF

def case_known(known):
    cells = project_subcircuits(CASE.parent)
    return {**known, "leaf": cells["leaf"]}


def test_a_block_of_kit_devices_cells_and_wire_loads_passes(known):
    text = CASE.read_text()
    clean = text[:text.index(".subckt dirty")]
    assert foreign_elements(clean, case_known(known)) == []


def test_each_foreign_element_is_found(known):
    text = CASE.read_text()
    dirty = text[text.index(".subckt dirty"):]
    found = foreign_elements(dirty, case_known(known))
    marked = [line.split(" $ ")[0].strip() for line in dirty.splitlines() if line.endswith("$ foreign")]
    assert [entry.split(": ")[0] for entry in found] == marked


def test_a_line_outside_a_subcircuit_is_found(known):
    assert foreign_elements("xi a vss vss vdd y sky130_fd_sc_hd__inv_1\n", known) != []


def test_a_kit_without_its_libraries_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_subcircuits(tmp_path)
