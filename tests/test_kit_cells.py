# ------------------------------------------------------------------------------
# test_kit_cells.py              Kit cells simulated from their layout
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ROOT / "signoff/include/kit_cells.toml"
ROUTED = ROOT / "build/flow/lofsartwin_logic_routed.spice"
CONFIGS = [ROOT / "signoff/lofsartwin.toml", ROOT / "signoff/crossed.toml", ROOT / "benches/adc_sine.toml"]
SOURCES = ["cells/*.spice", "benches/*.sp", "benches/*.spice", "benches/*.py", "signoff/lofsartwin.toml"]
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def kit_cells_used(texts):
    return {name for text in texts for name in KIT_CELL.findall(text)}


def listed(path):
    """Kit cells of the include file, each with its own settings."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("cell", [])
    if not entries:
        pytest.fail(f"{path.name} lists no [[cell]]")
    cells = {}
    for entry in entries:
        name = entry.get("name")
        assert name, f"a [[cell]] of {path.name} has no name"
        assert name not in cells, f"{name} is listed twice"
        cells[name] = entry
    return cells


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_reader_finds_each_cell_once():
    text = "xa a y sky130_fd_sc_hd__inv_1\nxb a y sky130_fd_sc_hd__inv_1 $ sky130_fd_sc_hd__buf_2\n"
    assert kit_cells_used([text]) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"}


def test_listing_without_cells_fails(tmp_path):
    empty = tmp_path / "kit_cells.toml"
    empty.write_text("# no cells\n")
    with pytest.raises(pytest.fail.Exception):
        listed(empty)


def test_cell_listed_twice_fails(tmp_path):
    twice = tmp_path / "kit_cells.toml"
    twice.write_text('[[cell]]\nname = "sky130_fd_sc_hd__inv_1"\n' * 2)
    with pytest.raises(AssertionError):
        listed(twice)


# ------------------------------------------------------------------------------
# Every kit cell from its layout
# ------------------------------------------------------------------------------

def test_every_kit_cell_is_extracted_from_its_layout():
    cells = listed(KIT_CELLS)
    for name, entry in cells.items():
        assert entry.get("parasitics") == "c", f"{name} is not simulated from its extracted layout"
        assert entry.get("schematic") == "", f"{name} takes a schematic other than the kit's"


def test_every_kit_cell_in_use_is_listed():
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED.relative_to(ROOT)} is missing; run make routed")
    texts = [ROUTED.read_text()]
    for pattern in SOURCES:
        texts += [path.read_text() for path in sorted(ROOT.glob(pattern))]
    missing = sorted(kit_cells_used(texts) - set(listed(KIT_CELLS)))
    assert not missing, f"kit cells simulated from the plain netlist: {missing}"


@pytest.mark.parametrize("config", CONFIGS, ids=lambda path: path.name)
def test_configurations_include_the_list(config):
    with open(config, "rb") as handle:
        include = tomllib.load(handle).get("include", [])
    include = [include] if isinstance(include, str) else include
    assert "signoff/include/kit_cells.toml" in include, f"{config.name} does not include the kit cell list"
