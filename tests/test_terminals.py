import numpy as np
import pytest

from wasvco.terminals import devices, main, parse, read_raw, worst

NETLIST = """* deck
.subckt pair a b vdd vss
xn1 mid a vss vss sg13_lv_nmos w=1u
+ l=0.13u
xp1 b mid vdd vdd sg13_hv_pmos w = 2u l=0.5u $ hv
xc a vss cap_cmim w=5u l=5u
.ends pair
xdut in out vdd 0 pair
"""


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def test_parse_and_flatten():
    found = devices(*parse(NETLIST))
    assert found == [("xdut.xn1", "lv", ["xdut.mid", "in", "0", "0"]),
                     ("xdut.xp1", "hv", ["out", "xdut.mid", "vdd", "vdd"])]


def test_port_count_mismatch_fails():
    with pytest.raises(ValueError):
        devices(*parse(NETLIST.replace("xdut in out vdd 0 pair", "xdut in out 0 pair")))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_picks_the_highest_pair_in_either_order(swap):
    found = [("a", "hv", ["n1", "n2", "0", "0"]), ("b", "hv", ["n3", "n2", "0", "0"])]
    if swap:
        found.reverse()
    vectors = {"v(n1)": np.array([0.0, 1.0]), "v(n2)": np.array([0.0, -2.5]), "v(n3)": np.array([0.5, 0.2])}
    assert worst(found, vectors)["hv"] == (pytest.approx(3.5), "a")


def test_worst_sees_gate_to_body():
    found = [("a", "lv", ["0", "g", "0", "body"])]
    vectors = {"v(g)": np.array([1.2, 1.2]), "v(body)": np.array([0.0, -0.6])}
    assert worst(found, vectors)["lv"][0] == pytest.approx(1.8)


def test_unsaved_net_fails():
    with pytest.raises(ValueError):
        worst([("a", "lv", ["n1", "n9", "0", "0"])], {"v(n1)": np.zeros(2)})


def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "t.raw", {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.2, 3.1])})
    vectors = read_raw(tmp_path / "t.raw")
    assert vectors["v(a)"].tolist() == [0.2, 3.1]


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "t.raw", {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.2, 3.1])})
    (tmp_path / "t.raw").write_bytes((tmp_path / "t.raw").read_bytes()[:-4])
    with pytest.raises(ValueError):
        read_raw(tmp_path / "t.raw")


def test_text_file_is_not_a_raw_file(tmp_path):
    (tmp_path / "t.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "t.raw")


def test_main_prints_both_classes(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(NETLIST)
    (tmp_path / "cells.spice").write_text("")
    write_raw(tmp_path / "t.raw", {"time": np.array([0.0, 1.0]), "v(in)": np.array([0.0, 1.0]),
                                   "v(out)": np.array([0.0, 3.0]), "v(vdd)": np.array([1.2, 1.2]),
                                   "v(xdut.mid)": np.array([0.0, 0.1])})
    main([str(tmp_path / "t.raw"), "--netlists", str(tmp_path / "run.sp"), str(tmp_path / "cells.spice")])
    out = capsys.readouterr().out
    assert "hv_max_v = 2.9000" in out
    assert "lv_max_v = 1.0000" in out
