# ----------------------------------------------------------------------------
# test_aer.py : arbiter tree, encoder and edge netlists
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from collections import Counter

import pytest

from kapode import aer
from kapode.schematic import load_sizes

EDGE_SIZES    = "sizes/aer_edge.toml"
ENCODER_SIZES = "sizes/aer_encoder.toml"


def instances(text):
    """Name, nets and cell of each subcircuit instance."""
    found = []
    for line in text.splitlines():
        if line.startswith("X") and not line.startswith("XM"):
            words = line.split()
            found.append((words[0], words[1:-1], words[-1]))
    return found


def transistors(text):
    """Name, drain, gate, source and model of each transistor."""
    found = []
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            found.append((words[0], words[1], words[2], words[3], words[5]))
    return found


# ============================================================================
# Tree
# ============================================================================

@pytest.mark.parametrize("size", [4, 16])
def test_tree_has_one_arbiter_less_than_inputs(size):
    arbiters = instances(aer.tree(size))
    assert len(arbiters) == size - 1
    assert {cell for _, _, cell in arbiters} == {"aer_arbiter2"}


def test_tree_root_grants_its_own_request():
    arbiters = {name: nets for name, nets, _ in instances(aer.tree(16))}
    assert arbiters["Xa4_0"][-2:] == ["root", "root"]


def test_tree_joins_every_request_and_grant_once():
    text = aer.tree(16)
    uses = Counter(net for _, nets, _ in instances(text) for net in nets)
    for line in range(16):
        assert uses[f"r{line}"] == 1 and uses[f"g{line}"] == 1
    inner = [net for net in uses if re.fullmatch(r"(rq|gr)\d_\d+", net)]
    assert inner and all(uses[net] == 2 for net in inner)


def test_tree_pairs_neighbours_at_the_leaves():
    arbiters = {name: nets for name, nets, _ in instances(aer.tree(16))}
    assert arbiters["Xa1_3"][2:6] == ["r6", "r7", "g6", "g7"]
    assert arbiters["Xa2_1"][2:6] == ["rq1_2", "rq1_3", "gr1_2", "gr1_3"]


# ============================================================================
# Encoder
# ============================================================================

def bits_reached(text, select):
    """Address bits whose gates take the given select."""
    return {int(re.match(r"addr_n(\d+)_", drain).group(1))
            for _, drain, gate, _, _ in transistors(text)
            if gate == select and drain.startswith("addr_n")}


@pytest.mark.parametrize("size", [4, 16])
def test_encoder_gives_each_line_its_binary_address(size):
    text = aer.encoder(size, load_sizes(ENCODER_SIZES))
    for line in range(size):
        expected = {bit for bit in range(aer.bits_of(size)) if line >> bit & 1}
        assert bits_reached(text, f"sel_n{line}") == expected


def test_encoder_uses_stacked_sizes():
    sizes = load_sizes(ENCODER_SIZES)
    text = aer.encoder(16, sizes)
    nand4 = [line for line in text.splitlines() if " sel_n1 " in line and "nfet" in line]
    assert nand4 and all(f"W={sizes['n4']['w']:g}" in line for line in nand4)


def test_encoder_refuses_a_sizes_table_without_a_stack():
    sizes = load_sizes(ENCODER_SIZES)
    del sizes["n4"]
    with pytest.raises(aer.NetlistError, match=r"\[n4\]"):
        aer.encoder(16, sizes)


# ============================================================================
# Edge
# ============================================================================

@pytest.mark.parametrize("size", [4, 16])
def test_edge_ports_and_parts(size):
    text = aer.edge(size, load_sizes(EDGE_SIZES))
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", f"aer_edge{size}"]
    assert header[2:] == aer.edge_ports(size).split()
    cells = Counter(cell for _, _, cell in instances(text))
    assert cells == {"aer_sender": size, f"aer_tree{size}": 1, f"aer_encoder{size}": 1,
                     "aer_control": 1}


def test_edge_chip_request_is_low_when_any_line_requests():
    text = aer.edge(16, load_sizes(EDGE_SIZES))
    gates = {gate for _, drain, gate, _, _ in transistors(text) if drain.startswith("req_any_n_or")}
    assert gates == {f"q_n{line}" for line in range(16)}


def test_edge_device_names_are_unique():
    text = aer.edge(16, load_sizes(EDGE_SIZES))
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert len(names) == len(set(names))


# ============================================================================
# Refusals
# ============================================================================

@pytest.mark.parametrize("size", [0, 1, 3, 12, 128, True, 16.0, "16"])
def test_sizes_that_are_no_edge(size):
    with pytest.raises(aer.NetlistError):
        aer.tree(size)


def test_a_gate_wider_than_four_is_refused():
    with pytest.raises(aer.NetlistError, match="wider"):
        aer.Gates(load_sizes(EDGE_SIZES), "G").nand([f"a{index}" for index in range(5)], "y")


def test_unknown_cell_and_missing_sizes_fail(tmp_path):
    with pytest.raises(aer.NetlistError, match="no generator"):
        aer.netlist("aer_mux16")
    with pytest.raises(aer.NetlistError, match="sizes table"):
        aer.netlist("aer_edge16")
    done = subprocess.run([sys.executable, "-m", "kapode.aer", "aer_edge12", EDGE_SIZES,
                           str(tmp_path / "edge.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "power of two" in done.stderr
    assert not (tmp_path / "edge.spice").exists()


def test_written_netlist_says_it_is_generated(tmp_path):
    out = tmp_path / "aer_tree4.spice"
    aer.build("aer_tree4", None, out)
    assert "written by kapode.aer" in out.read_text().splitlines()[0]


def test_rc_top_cell_holds_one_edge_with_the_edge_ports():
    text = aer.netlist("aer_edge16_rc")
    lines = text.splitlines()
    assert lines[0] == f".subckt aer_edge16_rc {aer.edge_ports(16)}"
    assert lines[1] == f"Xedge {aer.edge_ports(16)} aer_edge16"
    assert lines[-1] == ".ends aer_edge16_rc"


@pytest.mark.parametrize("cell", ["aer_tree16_rc", "aer_encoder4_rc", "aer_edge12_rc",
                                  "aer_edge16_rcx"])
def test_rc_cells_other_than_an_edge_are_refused(cell):
    with pytest.raises(aer.NetlistError):
        aer.netlist(cell)


def test_rc_top_cell_says_it_reads_no_sizes(tmp_path):
    out = tmp_path / "aer_edge16_rc.spice"
    aer.build("aer_edge16_rc", EDGE_SIZES, out)
    assert out.read_text().splitlines()[0] == \
        "* aer_edge16_rc.spice : written by kapode.aer from no sizes table, do not edit"
