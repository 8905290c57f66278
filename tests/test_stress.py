import pytest

from csar.check import stress
from csar.check.stress import StressError, check

SINGLE = """* NGSPICE file created from top.ext - technology: ihp-sg13g2

.subckt top d g s b
X0 d g s b {model} w=1u l=0.13u
+ ad=0.2p pd=1.4u as=0.2p ps=1.4u
.ends
"""
SINGLE_PORTS = {"d": "nd", "g": "ng", "s": "ns", "b": "nb"}

PAIR = """.subckt top d1 d2 g
{first}
{second}
.ends top
"""
PAIR_DEVICES = {
    "xa": "xa d1 g 0 0 sg13_lv_nmos w=1u l=0.13u",
    "xb": "xb d2 g 0 0 sg13_lv_nmos w=1u l=0.13u",
}

HIERARCHY = """* transmission gate below a top cell
.subckt tg a y en vss
xm1 a en y vss sg13_lv_nmos w=1u l=0.13u
xm2 a en mid vss
+ sg13_hv_nmos w=1u l=0.45u
rmid mid y 1k
.ends tg

.subckt top in out en vss
x2 in mid en vss tg
xc1 mid out cap_cmim w=5u l=5u
.ends top
"""


def write_waves(path, columns, times=None):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    count = len(columns[names[0]])
    times = times or [index * 1e-9 for index in range(count)]
    lines = [" time            " + "  ".join(names)]
    for index in range(count):
        lines.append(f" {times[index]:.8e}  " + "  ".join(f"{columns[name][index]:.8e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def single(tmp_path, model, drain, gate, source, bulk):
    path = write_waves(tmp_path / "waves.txt", {"v(nd)": drain, "v(ng)": gate, "v(ns)": source, "v(nb)": bulk})
    return check(SINGLE.format(model=model), "top", path, "x1", SINGLE_PORTS)


def on_pair(tmp_path, model, pair, magnitude):
    """A device that is on, with exactly one of vgs, vgd or vds at the given magnitude."""
    half = magnitude / 2
    drain, gate, source = {"vgs": (half, magnitude, 0.0),
                           "vgd": (0.0, magnitude, half),
                           "vds": (magnitude, half, 0.0)}[pair]
    return single(tmp_path, model, [drain], [gate], [source], [gate])


def fails(capsys, argv, match):
    assert stress.main(argv) == 1
    message = capsys.readouterr().err
    assert message.count("\n") == 1
    assert match in message


# LIMITS

def test_lv_limit_on_every_pair(tmp_path):
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for pair in ("vgs", "vgd", "vds"):
            outside = on_pair(tmp_path, model, pair, 1.3201)
            assert outside.worst.pair == pair
            assert outside.excess == pytest.approx(1e-4, abs=1e-9)
            inside = on_pair(tmp_path, model, pair, 1.3199)
            assert inside.excess == pytest.approx(-1e-4, abs=1e-9)


def test_hv_limit_on_every_pair(tmp_path):
    for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        for pair in ("vgs", "vgd", "vds"):
            outside = on_pair(tmp_path, model, pair, 3.6301)
            assert outside.worst.pair == pair
            assert outside.excess == pytest.approx(1e-4, abs=1e-9)
            inside = on_pair(tmp_path, model, pair, 3.6299)
            assert inside.excess == pytest.approx(-1e-4, abs=1e-9)


def test_vgb_counts_only_while_off(tmp_path):
    on = single(tmp_path, "sg13_lv_nmos", [0.0], [1.2], [0.0], [-0.5])
    assert on.worst.pair == "vgs"
    assert on.excess == pytest.approx(-0.12)

    drain_end_on = single(tmp_path, "sg13_lv_nmos", [0.8], [1.2], [1.2], [-0.5])
    assert drain_end_on.worst.pair == "vgd"
    assert drain_end_on.excess < 0

    off = single(tmp_path, "sg13_lv_nmos", [1.2], [1.2], [1.2], [-0.5])
    assert off.worst.pair == "vgb"
    assert off.worst.value == pytest.approx(1.7)
    assert off.excess == pytest.approx(0.38)


def test_pmos_polarity(tmp_path):
    pmos = single(tmp_path, "sg13_lv_pmos", [0.665], [0.0], [1.33], [1.33])
    nmos = single(tmp_path, "sg13_lv_nmos", [0.665], [1.33], [0.0], [0.0])
    assert pmos.worst.value == pytest.approx(-1.33)
    assert nmos.worst.value == pytest.approx(1.33)
    assert pmos.excess == pytest.approx(nmos.excess)
    assert pmos.excess == pytest.approx(0.01)


# WORST CASE

def test_worst_device_in_either_order(tmp_path):
    path = write_waves(tmp_path / "waves.txt", {"v(n1)": [1.0], "v(n2)": [1.25], "v(ng)": [1.2]})
    ports = {"d1": "n1", "d2": "n2", "g": "ng"}
    for first, second in (("xa", "xb"), ("xb", "xa")):
        text = PAIR.format(first=PAIR_DEVICES[first], second=PAIR_DEVICES[second])
        result = check(text, "top", path, "x1", ports)
        assert result.worst.device == "x1.xb"
        assert result.worst.pair == "vds"
        assert result.excess == pytest.approx(-0.07)
        assert result.types["sg13_lv_nmos"] == result.worst


def test_equal_stress_goes_to_the_first_device(tmp_path):
    path = write_waves(tmp_path / "waves.txt", {"v(n1)": [1.25], "v(n2)": [1.25], "v(ng)": [1.2]})
    ports = {"d1": "n1", "d2": "n2", "g": "ng"}
    for first, second in (("xa", "xb"), ("xb", "xa")):
        text = PAIR.format(first=PAIR_DEVICES[first], second=PAIR_DEVICES[second])
        assert check(text, "top", path, "x1", ports).worst.device == f"x1.{first}"


def test_worst_time_early_and_late(tmp_path):
    times = [0.0, 1e-9, 2e-9, 3e-9]
    ramps = {"early": ([1.3, 1.0, 0.9, 0.8], 0.0), "late": ([0.8, 0.9, 1.0, 1.3], 3e-9),
             "twice": ([0.8, 1.3, 1.0, 1.3], 1e-9)}
    for drain, peak in ramps.values():
        path = write_waves(tmp_path / "waves.txt",
                           {"v(nd)": drain, "v(ng)": [1.2] * 4, "v(ns)": [0.0] * 4, "v(nb)": [0.0] * 4}, times)
        result = check(SINGLE.format(model="sg13_lv_nmos"), "top", path, "x1", SINGLE_PORTS)
        assert result.worst.pair == "vds"
        assert result.worst.time == peak
        assert result.excess == pytest.approx(-0.02)


# HIERARCHY

def test_device_below_an_instance(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time  v(vin)  V(EN_B)  x1.mid  V(X1.X2.MID)  i(vdd)\n"
                    " 0.0   0.0     1.2      0.1     0.2           1e-3\n"
                    " 1e-9  1.0     3.3      0.1     0.2           1e-3\n")
    ports = {"in": "vin", "en": "en_b", "vss": "0"}
    result = check(HIERARCHY, "top", path, "x1", ports)
    assert result.devices == 2
    assert result.ignored == ("x1.xc1",)
    assert list(result.types) == ["sg13_lv_nmos", "sg13_hv_nmos"]

    lv = result.types["sg13_lv_nmos"]
    assert (lv.device, lv.pair, lv.time) == ("x1.x2.xm1", "vgs", 1e-9)
    assert lv.excess == pytest.approx(3.3 - 0.1 - 1.32)

    hv = result.types["sg13_hv_nmos"]
    assert (hv.device, hv.pair) == ("x1.x2.xm2", "vgs")
    assert hv.excess == pytest.approx(3.3 - 0.2 - 3.63)
    assert result.worst == lv


# ERRORS

def test_missing_waveform_file(tmp_path, capsys):
    netlist = tmp_path / "top.spice"
    netlist.write_text(SINGLE.format(model="sg13_lv_nmos"))
    with pytest.raises(StressError, match="absent.txt"):
        check(netlist.read_text(), "top", tmp_path / "absent.txt", "x1", SINGLE_PORTS)
    fails(capsys, [str(netlist), str(tmp_path / "absent.txt"), "--top", "top", "--instance", "x1",
                   "--port", "d=nd", "--port", "g=ng", "--port", "s=ns", "--port", "b=nb"], "absent.txt")


def test_garbled_waveforms(tmp_path, capsys):
    netlist = tmp_path / "top.spice"
    netlist.write_text(SINGLE.format(model="sg13_lv_nmos"))
    argv = [str(netlist), str(tmp_path / "waves.txt"), "--top", "top", "--instance", "x1",
            "--port", "d=nd", "--port", "g=ng", "--port", "s=ns", "--port", "b=nb"]
    header = " time  v(nd)  v(ng)  v(ns)  v(nb)\n 0.0  0.0  0.0  0.0  0.0\n"
    garbled = {
        header + " 1e-9  0.0  0.0  0.0\n": "line 3",
        header + " 1e-9  0.0  1.2.3  0.0  0.0\n": "line 3",
        header + " 1e-9  0.0  nan  0.0  0.0\n": "line 3",
        "": "empty",
        " v(nd)  v(ng)  v(ns)  v(nb)\n 0.0  0.0  0.0  0.0\n": "line 1",
    }
    for text, match in garbled.items():
        (tmp_path / "waves.txt").write_text(text)
        with pytest.raises(StressError, match=match) as caught:
            check(netlist.read_text(), "top", tmp_path / "waves.txt", "x1", SINGLE_PORTS)
        assert "waves.txt" in str(caught.value)
        fails(capsys, argv, match)


def test_missing_column(tmp_path, capsys):
    netlist = tmp_path / "top.spice"
    netlist.write_text(SINGLE.format(model="sg13_lv_nmos"))
    write_waves(tmp_path / "waves.txt", {"v(nd)": [0.0], "v(ns)": [0.0], "v(nb)": [0.0]})
    with pytest.raises(StressError, match="x1.x0 has its gate on net ng"):
        check(netlist.read_text(), "top", tmp_path / "waves.txt", "x1", SINGLE_PORTS)
    fails(capsys, [str(netlist), str(tmp_path / "waves.txt"), "--top", "top", "--instance", "x1",
                   "--port", "d=nd", "--port", "g=ng", "--port", "s=ns", "--port", "b=nb"], "net ng")


def test_unreadable_device_line(tmp_path, capsys):
    write_waves(tmp_path / "waves.txt", {"v(nd)": [0.0], "v(ng)": [0.0], "v(ns)": [0.0], "v(nb)": [0.0]})
    broken = {
        ".subckt top d g s b\nX0 d g s sg13_lv_nmos w=1u l=0.13u\n.ends\n": "line 2",
        ".subckt top d g s b\nX0 d g s b sg13_lv_nmos w=1u\n+ l\n.ends\n": "line 2",
        ".subckt top d g s b\nM0 d g s b sg13_hv_pmos w=1u l=0.45u\n.ends\n": "line 2",
    }
    for text, match in broken.items():
        with pytest.raises(StressError, match=match):
            check(text, "top", tmp_path / "waves.txt", "x1", SINGLE_PORTS)
        netlist = tmp_path / "top.spice"
        netlist.write_text(text)
        fails(capsys, [str(netlist), str(tmp_path / "waves.txt"), "--top", "top", "--instance", "x1"], match)


def test_wrong_top_or_port(tmp_path):
    path = write_waves(tmp_path / "waves.txt", {"v(nd)": [0.0], "v(ng)": [0.0], "v(ns)": [0.0], "v(nb)": [0.0]})
    text = SINGLE.format(model="sg13_lv_nmos")
    with pytest.raises(StressError, match="no subckt cell"):
        check(text, "cell", path, "x1", SINGLE_PORTS)
    with pytest.raises(StressError, match="no port vdd"):
        check(text, "top", path, "x1", {**SINGLE_PORTS, "vdd": "vdd"})
    with pytest.raises(StressError, match="port b of top"):
        check(text, "top", path, "x1", {"d": "nd", "g": "ng", "s": "ns"})


# COMMAND LINE

def test_command_line_report(tmp_path, capsys):
    netlist = tmp_path / "top.spice"
    netlist.write_text(SINGLE.format(model="sg13_lv_nmos"))
    write_waves(tmp_path / "waves.txt", {"v(nd)": [0.6, 1.4], "v(ng)": [1.2, 1.2], "v(ns)": [0.0, 0.0],
                                         "v(nb)": [0.0, 0.0]})
    argv = [str(netlist), str(tmp_path / "waves.txt"), "--top", "top", "--instance", "x1",
            "--port", "d=nd", "--port", "g=ng", "--port", "s=ns", "--port", "b=nb"]
    assert stress.main(argv) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["stress_excess_v"]) == pytest.approx(0.08)
    assert printed["stress_worst"] == "x1.x0 vds 1e-09"
    assert float(printed["stress_sg13_lv_nmos_excess_v"]) == pytest.approx(0.08)
    assert printed["stress_devices"] == "1"

    assert stress.main(argv + ["--limit", "sg13_lv_nmos=1.5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["stress_excess_v"]) == pytest.approx(-0.1)
    fails(capsys, argv + ["--limit", "sg13_lv_nfet=1.5"], "unknown device type")
