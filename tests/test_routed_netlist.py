# ------------------------------------------------------------------------------
# test_routed_netlist.py         Control registers and cells of the routed logic
# ------------------------------------------------------------------------------

import fnmatch
import json
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/flow/lofsartwin_logic_routed.json"
FLOW_CONFIG = ROOT / "flow/config.mk"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CONTROLS = ["track_a", "track_b", "compare_enable_a", "compare_enable_b", "code_a", "code_b"]


@pytest.fixture(scope="module")
def logic():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run make routed")
    with open(NETLIST) as handle:
        return json.load(handle)["modules"]["lofsartwin_logic"]


@pytest.fixture(scope="module")
def functions():
    """Output functions of every kit cell, from the typical Liberty view."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not path.is_file():
        pytest.fail(f"no Liberty view at {path}")
    cells = {}
    for block in re.split(r'^\s*cell \("', path.read_text(), flags=re.M)[1:]:
        name = block.split('"', 1)[0]
        cells[name] = [re.sub(r"[\s()]", "", text)
                       for text in re.findall(r'^\s*function : "([^"]*)"', block, re.M)]
    return cells


def drivers(module):
    """Cell name and output pin that drive each net bit."""
    driven = {}
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output":
                for bit in bits:
                    driven.setdefault(bit, []).append((name, pin))
    return driven


def make_list(path, name):
    """Words assigned or appended to a make variable in one file."""
    text = path.read_text().replace("\\\n", " ")
    found = re.findall(rf"^(?:export\s+)?{name}\s*\+?=(.*)$", text, re.M)
    return [word for line in found for word in line.split()]


def dont_use():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        pytest.fail("FLOW_HOME is not set, so the platform's don't-use list cannot be read")
    platform = make_list(Path(flow) / "platforms/sky130hd/config.mk", "DONT_USE_CELLS")
    own = make_list(FLOW_CONFIG, "DONT_USE_CELLS")
    if not platform or not own:
        pytest.fail("DONT_USE_CELLS is missing from the platform or from flow/config.mk")
    return platform + own


# ------------------------------------------------------------------------------
# Control registers
# ------------------------------------------------------------------------------

def test_every_control_leaves_a_falling_edge_register_on_the_clock_tree(logic, functions):
    driven = drivers(logic)
    clock = logic["ports"]["clk"]["bits"][0]
    for port in CONTROLS:
        for index, bit in enumerate(logic["ports"][port]["bits"]):
            name = f"{port}[{index}]" if port.startswith("code") else port
            sources = driven.get(bit, [])
            assert len(sources) == 1, f"{name} has drivers {sources}"
            register, pin = sources[0]
            cell = logic["cells"][register]
            assert pin == "Q", f"{name} comes from pin {pin} of {cell['type']}"
            assert "CLK_N" in cell["connections"], \
                f"{name} leaves {cell['type']}, which is not a falling-edge register"

            # back to the clock port through buffers alone, so no inversion
            net = cell["connections"]["CLK_N"][0]
            path = []
            while net != clock:
                sources = driven.get(net, [])
                assert len(sources) == 1, f"the clock of {name} has drivers {sources}"
                buffer = logic["cells"][sources[0][0]]
                path.append(buffer["type"])
                assert functions.get(buffer["type"]) == ["A"], \
                    f"the clock of {name} passes {' > '.join(path)}, not buffers alone"
                assert len(path) <= 8, f"the clock of {name} loops through {' > '.join(path)}"
                net = buffer["connections"]["A"][0]


def test_msb_and_other_controls_leave_their_registers(logic):
    # the MSB resets to one, the others to zero
    driven = drivers(logic)
    for port in CONTROLS:
        for index, bit in enumerate(logic["ports"][port]["bits"]):
            kind = logic["cells"][driven[bit][0][0]]["type"]
            expected = "sky130_fd_sc_hd__dfbbn_1" if port.startswith("code") and index == 9 \
                else "sky130_fd_sc_hd__dfrtn_1"
            assert kind == expected, f"{port} bit {index} leaves {kind}, not {expected}"


# ------------------------------------------------------------------------------
# Gated registers
# ------------------------------------------------------------------------------

GATED_NETS = ([f"channel_{side}.{name}" for side in "ab"
               for name in [f"result[{bit}]" for bit in range(10)] + ["result_complete", "primed"]]
              + [f"data[{bit}]" for bit in range(10)] + ["data_channel"])
FREE_RUNNING = 31


def net_bit(module, name):
    if name in module["netnames"]:
        return module["netnames"][name]["bits"][0]
    base, index = re.fullmatch(r"(.+)\[(\d+)\]", name).groups()
    info = module["netnames"][base]
    return info["bits"][int(index) - info.get("offset", 0)]


def clock_path(module, driven, functions, net):
    """Cells from net back to clk or to a clock gate, and where the walk ended."""
    clock = module["ports"]["clk"]["bits"][0]
    path = []
    while net != clock:
        sources = driven.get(net, [])
        assert len(sources) == 1, f"a clock net has drivers {sources}"
        name, pin = sources[0]
        cell = module["cells"][name]
        path.append(cell["type"])
        if pin == "GCLK":
            return path, name
        assert functions.get(cell["type"]) in (["A"], ["!A"]), \
            f"a clock passes {' > '.join(path)}, not buffers and inverters alone"
        assert len(path) <= 8, f"a clock loops through {' > '.join(path)}"
        net = cell["connections"]["A"][0]
    return path, None


def registers(module):
    return {name: cell for name, cell in module["cells"].items()
            if "Q" in cell["connections"] and ({"CLK", "CLK_N"} & set(cell["connections"]))}


def test_rare_registers_load_from_clock_gates(logic, functions):
    driven = drivers(logic)
    for net in GATED_NETS:
        register, pin = driven[net_bit(logic, net)][0]
        cell = logic["cells"][register]
        assert pin == "Q" and "CLK" in cell["connections"], \
            f"{net} leaves {cell['type']}, not a rising-edge register"
        path, gate = clock_path(logic, driven, functions, cell["connections"]["CLK"][0])
        assert gate is not None, f"the clock of {net} comes from clk through {' > '.join(path)}, ungated"
        assert all(functions[kind] == ["A"] for kind in path[:-1]), \
            f"the clock of {net} passes {' > '.join(path)} behind its gate"

        # the result gates take the inverted clock, the word gate the clock itself
        gate_clock = logic["cells"][gate]["connections"]["CLK"][0]
        path, upstream = clock_path(logic, driven, functions, gate_clock)
        inverters = sum(functions[kind] == ["!A"] for kind in path)
        assert upstream is None, f"the gate of {net} sits behind another gate"
        assert inverters == (0 if net.startswith("data") else 1), \
            f"the gate of {net} takes clk through {' > '.join(path)}"


def test_every_other_register_runs_on_the_free_clock(logic, functions):
    driven = drivers(logic)
    gated = {driven[net_bit(logic, net)][0][0] for net in GATED_NETS}
    free = 0
    for name, cell in registers(logic).items():
        if name in gated:
            continue
        pin = "CLK_N" if "CLK_N" in cell["connections"] else "CLK"
        path, gate = clock_path(logic, driven, functions, cell["connections"][pin][0])
        assert gate is None, f"register {name} ({cell['type']}) runs on a gated clock"
        assert all(functions[kind] == ["A"] for kind in path), \
            f"the clock of {name} passes {' > '.join(path)}, not buffers alone"
        free += 1
    assert free == FREE_RUNNING, f"{free} registers run on the free clock, not {FREE_RUNNING}"


# ------------------------------------------------------------------------------
# Don't-use list
# ------------------------------------------------------------------------------

def test_no_cell_of_the_dont_use_list(logic):
    patterns = dont_use()
    used = {cell["type"] for cell in logic["cells"].values()}
    banned = sorted(kind for kind in used if any(fnmatch.fnmatchcase(kind, pattern) for pattern in patterns))
    assert not banned, f"don't-use cells in the routed netlist: {banned}"


def test_own_dont_use_patterns_name_kit_cells(functions):
    for pattern in make_list(FLOW_CONFIG, "DONT_USE_CELLS"):
        assert fnmatch.filter(functions, pattern), f"{pattern} in flow/config.mk names no kit cell"
