import pytest

from hurdleflash import cut

TILE = """* hf_tile, extracted by Magic
.subckt hf_tile VDD VSS VIN VCAL TAPL TAPM TAPH CLK EN0 EN1 EN2 EN3 SEL0 SEL1 SEL2 SEL3 Q0 Q1 Q2 Q3
X0 xa_xms_p1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X1 xa_xsa_dn xa_hn xa_xsa_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.25
X2 xl_xms_p1 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 xa_hp VSS sky130_fd_pr__cap_mim_m3_1 l=7.4 w=7.4
X4 tm TAPM VSS sky130_fd_pr__res_high_po_2p85 l=0.55
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.25
X6 xa_clks CLK xa_xg_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 CLK EN1 7.7e-16
Cw1 VIN xl_xms_p1 1e-15
Cw2 xa_hp xa_xsa_dn 2e-15
Cw3 xl_hp VSS 3e-15
Cw4 VDD VSS 5e-15
Cw5 xa_xms_p1 VSS 4e-16
.ends hf_tile
"""


def test_cut_keeps_the_front_and_renames_the_ports():
    text = cut.gate_cut(TILE)
    lines = text.splitlines()
    assert f".subckt {cut.NAME} VDD VSS VIN VCAL TAP CLK EN SEL" in lines
    body = {line.split()[0]: line for line in lines if line[:1] in "XC"}
    # slice A's mux, hold capacitor, clock gate and the tap resistor stay, with SEL1, EN1, TAPM renamed
    assert body["X0"].split()[1:5] == ["xa_xms_p1", "SEL", "VDD", "VDD"]
    assert body["X4"].split()[1:4] == ["tm", "TAP", "VSS"] and "X3" in body and "X6" in body
    # the StrongARM, the other slices and the rail-only dummy go
    assert "X1" not in body and "X2" not in body and "X5" not in body
    # wiring on a kept net stays; a plate outside goes to ground; caps with no kept net go
    assert body["Cw0"].split()[1:3] == ["CLK", "EN"]
    assert body["Cw1"].split()[1:3] == ["VIN", "VSS"]
    assert body["Cw2"].split()[1:3] == ["xa_hp", "VSS"]
    assert "Cw3" not in body and "Cw4" not in body and "Cw5" in body
    assert lines[-1] == f".ends {cut.NAME}"


def test_cut_fails_on_a_missing_or_garbled_tile():
    with pytest.raises(ValueError):
        cut.gate_cut(TILE.replace("hf_tile", "hf_other"))
    with pytest.raises(ValueError):
        cut.gate_cut(TILE.replace(".ends hf_tile\n", ""))
    with pytest.raises(ValueError):
        cut.gate_cut(TILE.replace("Cw4 VDD VSS 5e-15", "R1 VDD VSS 5"))
    with pytest.raises(ValueError):
        cut.gate_cut(TILE.replace(" EN1 ", " ENX ", 1))
    with pytest.raises(ValueError):
        cut.gate_cut(TILE.replace("X0 xa_xms_p1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8", "X0 xa_xms_p1 SEL1 VDD VDD pfet"))
