#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# routed_netlist.py              Routed logic as Verilog and Yosys JSON
# ------------------------------------------------------------------------------
"""Write the routed lofsartwin_logic as a Verilog netlist and its Yosys JSON.

Every placed cell with transistors is kept (clock tree, buffers, decap cells),
and the tap and fill cells, which hold no device, are left out. The logic
bench simulates the Verilog, and the netlist tests and routed_spice.py read
the JSON.
"""

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "lofsartwin_logic", "base")
TOP = "lofsartwin_logic"


class NetlistError(Exception):
    pass


def run(command, what, **options):
    finished = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, **options)
    if finished.returncode != 0:
        raise NetlistError(f"{what} failed (exit {finished.returncode}):\n"
                           + finished.stdout[-2000:])


def empty_kit_cells(kit):
    """Names of the kit subcircuits that hold no device, such as tap and fill."""
    empty = []
    name = None
    devices = 0
    with open(kit) as handle:
        for line in handle:
            word = line.split()[0].lower() if line.strip() else ""
            if word == ".subckt":
                name, devices = line.split()[1], 0
            elif word == ".ends" and name is not None:
                if devices == 0 and name.startswith("sky130_fd_sc_hd__"):
                    empty.append(name)
                name = None
            elif name is not None and word[:1] in ("x", "m", "r", "c", "d"):
                devices += 1
    if not empty:
        raise NetlistError(f"no empty subcircuit found in {kit}")
    return empty


def write_verilog(verilog, empty):
    database = os.path.join(RESULTS, "6_final.odb")
    if not os.path.isfile(database):
        raise NetlistError(f"6_final.odb is missing from {RESULTS}; run make flow")
    with tempfile.TemporaryDirectory(dir="/tmp") as work:
        script = os.path.join(work, "write_verilog.tcl")
        with open(script, "w") as handle:
            handle.write(f"read_db {database}\n"
                         f"write_verilog -remove_cells {{{' '.join(empty)}}} {verilog}\n")
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", script],
            "writing the routed Verilog")


def write_json(verilog, netlist, liberty):
    run(["yosys", "-q", "-p",
         f"read_liberty -lib {liberty}; read_verilog {verilog}; "
         f"hierarchy -check -top {TOP}; write_json {netlist}"],
        "reading the routed Verilog into Yosys")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: routed_netlist.py OUT.v OUT.json")
    verilog, netlist = (os.path.abspath(path) for path in sys.argv[1:])
    kit_root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "sky130A/libs.ref/sky130_fd_sc_hd")
    kit = os.path.join(kit_root, "spice", "sky130_fd_sc_hd.spice")
    liberty = os.path.join(kit_root, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")

    try:
        write_verilog(verilog, empty_kit_cells(kit))
        write_json(verilog, netlist, liberty)
    except (NetlistError, OSError) as error:
        for path in (verilog, netlist):
            if os.path.exists(path):
                os.remove(path)
        sys.exit(f"error: {error}")
    print(f"routed netlist written to {verilog} and {netlist}")


if __name__ == "__main__":
    main()
