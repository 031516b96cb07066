import pytest

from cabix import netlist

REFERENCE = """.subckt pair DA DB G S B
XMA DA G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2
XMB DB G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2
.ends pair
"""


def pair(text=REFERENCE):
    return netlist.subckt(text, "pair")


def edited(old, new):
    return pair(REFERENCE.replace(old, new))


# READING
def test_continuations_comments_and_parameter_case():
    text = """* written by hand
.SUBCKT Pair DA DB G S B
XMA DA G S B sky130_fd_pr__nfet_01v8_lvt
* between the lines
+ l = 0.35 w=2
+ AD='int((nf+1)/2) * W/nf * 0.29' NF=1 M=2 $ the rest
xmb DB G S B sky130_fd_pr__nfet_01v8_lvt W=2u L=350n mult=2
.ENDS
"""
    found = pair(text)
    assert found.ports == ["DA", "DB", "G", "S", "B"]
    assert found.devices["xma"].params["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
    assert found.devices["xma"].params["l"] == "0.35"
    assert netlist.compare(pair(), found) == ["device XMB: W=2u, expected 2", "device XMB: L=350n, expected 0.35"]


def test_subckt_parameters_are_not_ports():
    assert netlist.subckt(".subckt pair A B mult=1 l=1\n.ends\n", "pair").ports == ["A", "B"]
    assert netlist.subckt(".subckt pair A B PARAMS: w=1\n.ends\n", "pair").ports == ["A", "B"]


def test_suffixes_scale_the_value():
    assert netlist.number("350n", "L") == pytest.approx(0.35e-6)
    assert netlist.number("2Meg", "R") == pytest.approx(2e6)
    assert netlist.number("2m", "R") == pytest.approx(2e-3)
    assert netlist.number("'1.5'", "W") == 1.5


def test_equal_netlists_have_no_difference():
    assert netlist.compare(pair(), pair()) == []


# SIZES AND COUNTS
def test_size_just_past_the_tolerance_differs():
    assert netlist.compare(pair(), edited("W=2 L=0.35 m=2\nXMB", "W=2.000000001 L=0.35 m=2\nXMB")) == []
    assert netlist.compare(pair(), edited("W=2 L=0.35 m=2\nXMB", "W=2.00000001 L=0.35 m=2\nXMB")) == [
        "device XMA: W=2.00000001, expected 2"]


def test_size_given_on_one_side_only_differs_both_ways():
    short = edited("W=2 L=0.35 m=2\nXMB", "L=0.35 m=2\nXMB")
    assert netlist.compare(pair(), short) == ["device XMA: W is given on one side only"]
    assert netlist.compare(short, pair()) == ["device XMA: W is given on one side only"]


def test_multiplicity_from_m_or_mult():
    assert netlist.compare(pair(), edited("L=0.35 m=2\nXMB", "L=0.35 mult=2\nXMB")) == []
    assert netlist.compare(pair(), edited("L=0.35 m=2\nXMB", "L=0.35 mult=2 m=2\nXMB")) == []
    assert netlist.compare(pair(), edited("L=0.35 m=2\nXMB", "L=0.35\nXMB")) == [
        "device XMA: multiplicity 1, expected 2"]
    assert netlist.compare(edited("L=0.35 m=2\nXMB", "L=0.35 m=3\nXMB"), pair()) == [
        "device XMA: multiplicity 2, expected 3"]


def test_nf_defaults_to_one():
    assert netlist.compare(pair(), edited("m=2\nXMB", "m=2 nf=1\nXMB")) == []
    assert netlist.compare(pair(), edited("m=2\nXMB", "m=2 nf=2\nXMB")) == ["device XMA: nf=2, expected 1"]


# NETS, MODELS, DEVICES AND PORTS
def test_swapped_nets_differ():
    assert netlist.compare(pair(), edited("XMA DA G S B", "XMA S G DA B")) == [
        "device XMA: nets S G DA B, expected DA G S B"]


def test_model_differs_and_its_case_does_not():
    assert netlist.compare(pair(), edited("B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2\nXMB",
                                          "B SKY130_FD_PR__NFET_01V8_LVT W=2 L=0.35 m=2\nXMB")) == []
    assert netlist.compare(pair(), edited("B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2\nXMB",
                                          "B sky130_fd_pr__nfet_01v8 W=2 L=0.35 m=2\nXMB")) == [
        "device XMA: model sky130_fd_pr__nfet_01v8, expected sky130_fd_pr__nfet_01v8_lvt"]


def test_missing_and_extra_devices_both_ways():
    lone = edited("XMB DB G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2\n", "")
    assert netlist.compare(pair(), lone) == ["device XMB is missing"]
    assert netlist.compare(lone, pair()) == ["device XMB is not expected"]


def test_port_order_and_name_differ():
    assert netlist.compare(pair(), edited(".subckt pair DA DB G", ".subckt pair DB DA G")) == [
        "ports DB DA G S B, expected DA DB G S B"]
    other = netlist.subckt(REFERENCE.replace("pair", "other"), "other")
    assert netlist.compare(pair(), other) == ["subcircuit other, expected pair"]


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("text, message", [
    ("", "no .subckt pair in the netlist \\(found none\\)"),
    (".subckt other A\n.ends\n", "found other"),
    (".subckt pair A\nXM1 A A A A nfet W=1\n", ".subckt pair has no .ends"),
    ("+ W=1\n.subckt pair A\n.ends\n", "continuation with nothing before it"),
    (".subckt pair A\n.subckt inner B\n.ends\n.ends\n", ".subckt inside .subckt pair"),
    (".subckt pair A\n.ends\n.ends\n", ".ends without .subckt"),
    (".subckt pair A\nXM1 nfet W=1\n.ends\n", "XM1 needs nets and a model"),
    (".subckt pair A\nXM1 A A A A nfet W=1 junk\n.ends\n", "unreadable parameters"),
    (".subckt pair A\nR1 A B 1k\n.ends\n", "only subcircuit instances are read, not R1"),
    (".subckt pair A\nXM1 A B nfet\nxm1 A B nfet\n.ends\n", "device xm1 appears twice in pair"),
    (".subckt pair A\n.ends\n.subckt PAIR A\n.ends\n", ".subckt PAIR is defined twice"),
    (".subckt\n.ends\n", ".subckt without a name"),
])
def test_garbled_netlist_fails_with_a_message(text, message):
    with pytest.raises(ValueError, match=message):
        netlist.subckt(text, "pair")


def test_value_that_is_not_a_number_fails():
    with pytest.raises(ValueError, match="device XMA L: 'abc' is not a number"):
        netlist.compare(pair(), edited("W=2 L=0.35 m=2\nXMB", "W=2 L=abc m=2\nXMB"))


def test_m_and_mult_that_disagree_fail():
    with pytest.raises(ValueError, match="device XMA: m=2 and mult=3 disagree"):
        netlist.compare(pair(), edited("L=0.35 m=2\nXMB", "L=0.35 m=2 mult=3\nXMB"))
