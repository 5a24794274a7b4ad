# ------------------------------------------------------------------------------
# test_flow.py   flow bench parsers and routed netlist reading
# ------------------------------------------------------------------------------

import importlib.util
import tomllib
from pathlib import Path

import pytest

from zansar import flow

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent

CONFIG = """\
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
"""


def netlist_spice():
    spec = importlib.util.spec_from_file_location("netlist_spice", ROOT / "rtl/netlist_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Corner views
# ------------------------------------------------------------------------------

def test_corner_libraries():
    found = flow.corner_libraries(CONFIG, "/lib")
    assert found == {"slow": Path("/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"),
                     "fast": Path("/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib")}


def test_project_config_names_both_corners():
    found = flow.corner_libraries((ROOT / "flow/config.mk").read_text(), "/lib")
    assert found["slow"].name.startswith("sky130_fd_sc_hd__ss_")
    assert found["fast"].name.startswith("sky130_fd_sc_hd__ff_")


@pytest.mark.parametrize("text", [
    CONFIG.splitlines()[0],
    CONFIG + CONFIG.splitlines()[1],
    CONFIG.replace("$(HD_LIB)/", "/elsewhere/"),
    CONFIG.replace(".lib", ".lib extra.lib"),
])
def test_corner_libraries_refuses_garbled_config(text):
    with pytest.raises(flow.FlowError):
        flow.corner_libraries(text, "/lib")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_timing_figures_of_a_real_run():
    values = flow.figures((CASES / "flow_slow.log").read_text(), flow.TIMING)
    assert values == {"unannotated": 0, "setup_ns": 0.3329, "hold_ns": 0.2338}
    assert flow.corner_figures("slow", values) == {"setup_slow_ns": 0.3329, "hold_slow_ns": 0.2338}


def test_setup_and_hold_keep_their_places():
    values = flow.figures("hold_ns = -0.05\nsetup_ns = 12.5\nunannotated = 0\n", flow.TIMING)
    assert flow.corner_figures("fast", values) == {"setup_fast_ns": 12.5, "hold_fast_ns": -0.05}


@pytest.mark.parametrize("text", [
    "setup_ns = 0.33\nhold_ns = 0.23\n",
    "unannotated = 0\nsetup_ns = 0.33\nhold_ns = 0.23\nsetup_ns = 0.40\n",
    "unannotated = 0\nsetup_ns = nan\nhold_ns = 0.23\n",
    "unannotated = 0\nsetup_ns = 0.33\nhold_ns = 0.23 ns\n",
    "",
])
def test_figures_refuse_garbled_output(text):
    with pytest.raises(flow.FlowError):
        flow.figures(text, flow.TIMING)


@pytest.mark.parametrize("values", [
    {"unannotated": 2, "setup_ns": 0.3, "hold_ns": 0.2},
    {"unannotated": 0, "setup_ns": 1e30, "hold_ns": 0.2},
    {"unannotated": 0, "setup_ns": 0.3, "hold_ns": -1e30},
])
def test_corner_refused_without_parasitics_or_paths(values):
    with pytest.raises(flow.FlowError):
        flow.corner_figures("slow", values)


def test_violations_add_up():
    values = flow.figures("drc_count = 3\nantenna_count = 1\nunrouted_count = 2\n", flow.ROUTING)
    assert flow.routing_figures(values) == {"drc_count": 3, "antenna_count": 1, "unrouted_count": 2,
                                            "violations": 6}


@pytest.mark.parametrize("text", [
    "drc_count = 0\nantenna_count = 0\n",
    "drc_count = 0.5\nantenna_count = 0\nunrouted_count = 0\n",
    "drc_count = -1\nantenna_count = 0\nunrouted_count = 0\n",
])
def test_routing_counts_refuse_garbled_output(text):
    with pytest.raises(flow.FlowError):
        flow.routing_figures(flow.figures(text, flow.ROUTING))


def test_missing_design_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "RESULTS", tmp_path / "none")
    with pytest.raises(flow.FlowError, match="6_final.odb"):
        flow.run(tmp_path)


# ------------------------------------------------------------------------------
# Routed netlist to SPICE
# ------------------------------------------------------------------------------

def test_physical_cells_are_dropped_and_diodes_kept():
    _, instances, _ = netlist_spice().read_netlist(CASES / "routed_cells.v")
    assert sorted(cell for cell, _, _ in instances) == [
        "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__inv_2"]


def garbled(text):
    """The case cut short, and the case with a statement the reader does not know."""
    return [text[:text.index("endmodule")], text.replace(" wire net1;", " wire net1;\n assign net1 = !DOUT;")]


@pytest.mark.parametrize("variant", [0, 1])
def test_garbled_netlist_fails(tmp_path, variant):
    path = tmp_path / "garbled.v"
    path.write_text(garbled((CASES / "routed_cells.v").read_text())[variant])
    with pytest.raises(ValueError):
        netlist_spice().read_netlist(path)


# ------------------------------------------------------------------------------
# Routed wire capacitance and the kit cells' entries
# ------------------------------------------------------------------------------

NAMES = {"DOUT": "DOUT", "net1": "n_net1", "SAMPLE": "SAMPLE", "CLK": "CLK", "cycle[0]": "n_cycle_0"}
WIRES = "# header\nDOUT 1e-15\nnet1 2.5e-15\nSAMPLE 0\nCLK 7e-15\ncycle[0] 3e-15\nVDD 0\nVSS 0\n"


def test_wire_capacitance_on_each_net(tmp_path):
    path = tmp_path / "wires"
    path.write_text(WIRES)
    lines = netlist_spice().wire_lines(netlist_spice().read_wires(path), NAMES)
    assert lines == ["Cw_CLK CLK VSS 7e-15", "Cw_DOUT DOUT VSS 1e-15", "Cw_n_cycle_0 n_cycle_0 VSS 3e-15",
                     "Cw_n_net1 n_net1 VSS 2.5e-15"]


def test_aliased_nets_add_their_wires(tmp_path):
    path = tmp_path / "wires"
    path.write_text(WIRES)
    lines = netlist_spice().wire_lines(netlist_spice().read_wires(path), {**NAMES, "cycle[0]": "n_net1"})
    assert "Cw_n_net1 n_net1 VSS 5.5e-15" in lines


@pytest.mark.parametrize("text", [
    WIRES.replace("net1 2.5e-15", "net1"),
    WIRES.replace("net1 2.5e-15", "net1 2.5e-15 x"),
    WIRES.replace("net1 2.5e-15", "net1 -2.5e-15"),
    WIRES.replace("net1 2.5e-15", "net1 2.5"),
    WIRES + "DOUT 1e-15\n",
    "# header only\n",
])
def test_garbled_wires_fail(tmp_path, text):
    path = tmp_path / "wires"
    path.write_text(text)
    with pytest.raises(ValueError):
        netlist_spice().read_wires(path)


def test_wire_on_no_net_or_net_without_wire_fails(tmp_path):
    module = netlist_spice()
    wires = {"DOUT": 1e-15, "net1": 2e-15, "SAMPLE": 0.0, "CLK": 1e-15, "cycle[0]": 1e-15}
    with pytest.raises(ValueError, match="not in the netlist"):
        module.wire_lines({**wires, "net9": 1e-15}, NAMES)
    with pytest.raises(ValueError, match="no wire capacitance"):
        module.wire_lines({name: value for name, value in wires.items() if name != "net1"}, NAMES)


def test_kit_cell_entries_and_library(tmp_path):
    module = netlist_spice()
    cells = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_2"]
    entries = tomllib.loads(module.kit_cells_toml(cells, "routed.v"))["cell"]
    assert entries == [{"name": cell, "parasitics": "c", "schematic": ""} for cell in cells]

    config = tmp_path / "config.toml"
    listed = '["dac", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_2"]'
    config.write_text(f'[library]\ncells = {listed}\n[[bench]]\nname = "a"\ncell = {listed}\n'
                      '[[bench]]\nname = "b"\ncell = ["dac"]\n')
    module.check_library(config, cells)
    for wrong in (cells[:1], cells + ["sky130_fd_sc_hd__nand2_1"]):
        with pytest.raises(ValueError, match="library"):
            module.check_library(config, wrong)
    config.write_text(f'[library]\ncells = {listed}\n[[bench]]\nname = "a"\ncell = ["dac", "sky130_fd_sc_hd__inv_2"]\n')
    with pytest.raises(ValueError, match="bench a"):
        module.check_library(config, cells)
