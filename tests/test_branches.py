import pytest

from scripts import branches

SPLIT = "tests/cases/branches_split.spice"
SHARED = "tests/cases/branches_shared.spice"


def groups_of(path):
    edges, terminals = branches.read(path, "VDD")
    return branches.branches(edges, terminals, "VDD")


def test_split_branches_meet_only_at_the_pin(capsys):
    groups = groups_of(SPLIT)
    assert sorted(sorted(roles) for _, roles in groups) == [["head"], ["nmos gate", "pmos bulk", "pmos source"]]
    assert branches.main([SPLIT]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("BRANCHES PASS")


def test_a_resistor_between_the_branches_fails(capsys):
    assert len(groups_of(SHARED)) == 1
    assert branches.main([SHARED]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("BRANCHES FAIL")


def test_a_load_branch_alone_fails(tmp_path):
    text = open(SPLIT).read().replace("X2 OUTP VDD__4 x VSS", "X2 OUTP y x VSS").replace(
        "X3 y x VDD__4 VDD__4", "X3 y x z z")
    path = tmp_path / "alone.spice"
    path.write_text(text)
    assert branches.main([str(path)]) == 1


@pytest.mark.parametrize("text, message", [
    ("R1 VDD VDD__1\n", "resistor line with 3 fields"),
    ("X1 VDD__1 rppd\n", "instance line"),
    ("R1 VDD OUTP 2\nX1 OUTP VDD VSS rppd\n", "resistor from VDD to another net"),
    ("X1 OUTP VSS VSS rppd\n", "no device terminal on VDD"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt ifamp OUTP VDD VSS\n" + text + ".ends\n")
    with pytest.raises(ValueError, match=message):
        branches.read(str(path), "VDD")
    assert branches.main([str(path)]) == 2


def test_missing_netlist_and_missing_pin_node_fail(tmp_path):
    assert branches.main([str(tmp_path / "none.spice")]) == 2
    path = tmp_path / "nopin.spice"
    path.write_text(".subckt ifamp OUTP VDD VSS\nR1 VDD__1 VDD__2 1\nX1 OUTP VDD__2 VSS rppd\n.ends\n")
    assert branches.main([str(path)]) == 2


def test_lower_case_pieces_count_as_the_net():
    edges, terminals = branches.read(SPLIT, "VDD")
    assert all(branches.base(a) == "VDD" for edge in edges for a in edge)
    assert branches.base("vdd__label7xn50") == "VDD"
