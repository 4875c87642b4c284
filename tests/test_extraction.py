import pytest

from scgain import extraction

HEAD = ".subckt core a b g vss\n"
TAIL = "Cw0 a b 1e-15\n.ends core\n"


def finger(name, drain, source, gate="g", ad="1p", as_="2p", w="5u"):
    return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos ad={ad} pd=3u as={as_} ps=4u "
            f"w={w} l=0.13u pre_layout=0\n")


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_nmos" in line]


def params(words):
    return {word.split("=")[0]: word.split("=")[1] for word in words[6:]}


def test_fingers_merge_with_junctions_on_their_nets():
    text = HEAD + finger("X0", "a", "b") + finger("X1", "b", "a", ad="7p", as_="3p") + TAIL
    merged, count, fingers = extraction.merge(text)
    assert (count, fingers) == (1, 2)
    (device,) = devices(merged)
    values = params(device)
    assert device[1:4] == ["a", "g", "b"]
    assert float(values["w"]) == pytest.approx(10e-6)
    assert values["ng"] == "2"
    # a is the drain of X0 (1p) and the source of X1 (3p); b the source of X0 (2p) and drain of X1 (7p)
    assert float(values["ad"]) == pytest.approx(4e-12)
    assert float(values["as"]) == pytest.approx(9e-12)
    assert "Cw0 a b 1e-15" in merged


@pytest.mark.parametrize("first, second", [(("a", "b"), ("a", "g2")), (("a", "g2"), ("a", "b"))])
def test_other_nets_stay_apart(first, second):
    text = HEAD + finger("X0", *first) + finger("X1", *second) + TAIL
    _, count, fingers = extraction.merge(text)
    assert (count, fingers) == (2, 2)


def test_other_gate_stays_apart():
    text = HEAD + finger("X0", "a", "b") + finger("X1", "a", "b", gate="h") + TAIL
    assert extraction.merge(text)[1] == 2


def test_garbled_number_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(HEAD + finger("X0", "a", "b", w="5x") + TAIL)


def test_garbled_parameter_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(HEAD + "X0 a g b vss sg13_lv_nmos w=1u l=0.13u junk\n" + TAIL)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        extraction.main(["extraction", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
