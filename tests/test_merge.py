"""layout/merge.py: fingers of one device merge into one instance with m = N, and nothing else does."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

HEAD = "* test cell\n.subckt cell d g s vdd vss\n"
TAIL = ".ends cell\n"


def finger(name, d, g, s, b="vss", model="sg13_lv_nmos", w="2u", l="0.13u", ad="0.38p", pd="2.38u",
           as_="0.68p", ps="4.68u", extra=""):
    return f"{name} {d} {g} {s} {b} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l} pre_layout=0{extra}\n"


def devices(text):
    """Each MOS instance line as (nets, params)."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and "mos" in words[5]:
            out.append((tuple(words[1:5]), dict(w.split("=") for w in words[6:])))
    return out


def test_two_fingers_merge_with_mean_junctions():
    text = HEAD + finger("X1", "d", "g", "s", ad="0.4p", as_="0.6p") + \
        finger("X2", "d", "g", "s", ad="0.2p", as_="0.8p") + TAIL
    merged, fingers, count = merge.merge(text)
    found = devices(merged)
    print(f"merged: {found}")
    assert (fingers, count) == (2, 1)
    (nets, params), = found
    assert nets == ("d", "g", "s", "vss")
    assert params["m"] == "2"
    assert merge.number(params["ad"], "") == pytest.approx(0.3e-12)
    assert merge.number(params["as"], "") == pytest.approx(0.7e-12)
    assert params["w"] == "2u" and params["l"] == "0.13u" and params["pre_layout"] == "0"


def test_finger_drawn_the_other_way_round_merges_with_its_junctions_swapped():
    text = HEAD + finger("X1", "d", "g", "s", ad="0.4p", pd="1u", as_="0.6p", ps="3u") + \
        finger("X2", "s", "g", "d", ad="0.8p", pd="5u", as_="0.2p", ps="1u") + TAIL
    merged, _, count = merge.merge(text)
    (nets, params), = devices(merged)
    assert count == 1 and nets == ("d", "g", "s", "vss") and params["m"] == "2"
    assert merge.number(params["ad"], "") == pytest.approx(0.3e-12)
    assert merge.number(params["as"], "") == pytest.approx(0.7e-12)
    assert merge.number(params["pd"], "") == pytest.approx(1e-6)
    assert merge.number(params["ps"], "") == pytest.approx(4e-6)


@pytest.mark.parametrize("other", [
    dict(d="x"), dict(g="vdd"), dict(b="vdd"), dict(model="sg13_lv_pmos"), dict(w="4u"), dict(l="0.5u"),
])
def test_other_nets_model_or_size_do_not_merge(other):
    args = dict(d="d", g="g", s="s")
    args.update(other)
    text = HEAD + finger("X1", "d", "g", "s") + finger("X2", **args) + TAIL
    merged, fingers, count = merge.merge(text)
    print(f"{other}: {count} devices")
    assert (fingers, count) == (2, 2)
    assert all(p["m"] == "1" for _, p in devices(merged))


def test_other_pre_layout_does_not_merge():
    second = finger("X2", "d", "g", "s").replace("pre_layout=0", "pre_layout=1")
    merged, _, count = merge.merge(HEAD + finger("X1", "d", "g", "s") + second + TAIL)
    assert count == 2
    assert sorted(p["pre_layout"] for _, p in devices(merged)) == ["0", "1"]


def test_an_instance_that_already_has_m_counts_as_its_fingers():
    text = HEAD + finger("X1", "d", "g", "s", extra=" m=3") + finger("X2", "d", "g", "s") + TAIL
    merged, fingers, count = merge.merge(text)
    assert (fingers, count) == (4, 1)
    assert devices(merged)[0][1]["m"] == "4"


def test_other_lines_pass_through_in_order():
    text = HEAD + "X9 d s cap_cmim l=10u w=10u\n" + finger("X1", "d", "g", "s") + "Cw0 d s 1.5e-16\n" + \
        finger("X2", "d", "g", "s") + "R1 d s 1e15\n" + TAIL
    merged, _, _ = merge.merge(text)
    lines = merged.splitlines()
    assert lines[2] == "X9 d s cap_cmim l=10u w=10u"
    assert lines[3].startswith("X1 d g s vss sg13_lv_nmos")
    assert lines[4:] == ["Cw0 d s 1.5e-16", "R1 d s 1e15", ".ends cell"]


def test_continuation_lines_are_read():
    text = HEAD + "X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u\n+ as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0\n" + \
        finger("X2", "d", "g", "s") + TAIL
    _, fingers, count = merge.merge(text)
    assert (fingers, count) == (2, 1)


@pytest.mark.parametrize("line, says", [
    ("V1 d 0 1.2\n", "cannot read the line"),
    ("X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u\n", "has no l"),
    ("X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2x l=0.13u\n", "cannot read the value"),
    ("X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as ps=4.68u w=2u l=0.13u\n", "cannot read the parameter"),
    ("X1 d g sg13_lv_nmos w=2u l=0.13u\n", "needs four nets"),
    ("X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=4u l=0.13u ng=2\n", "ng=2"),
    ("Cw0 d s\n", "cannot read the element"),
    ("+ w=2u\n", "continuation"),
])
def test_a_line_it_cannot_read_stops_it(line, says):
    text = (line if line.startswith("+") else HEAD + line + TAIL)
    with pytest.raises(merge.MergeError) as refused:
        merge.merge(text, "probe.spice")
    print(f"refused: {refused.value}")
    assert says in str(refused.value)
    assert "line" in str(refused.value)


def test_the_command_writes_the_merged_netlist_and_refuses_a_missing_one(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + finger("X1", "d", "g", "s") + finger("X2", "d", "g", "s") + TAIL)
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge.py"), str(source), str(target)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and "2 fingers into 1 devices" in done.stdout
    assert devices(target.read_text())[0][1]["m"] == "2"

    done = subprocess.run([sys.executable, str(ROOT / "layout/merge.py"), str(tmp_path / "none.spice"),
                           str(target)], capture_output=True, text=True)
    assert done.returncode != 0 and "merge:" in done.stderr
