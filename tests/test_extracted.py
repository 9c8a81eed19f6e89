import pytest

from thinstep import extracted
from thinstep.measure import MeasureError

HEAD = "* cell, extracted by Magic\n.subckt cell d g s vss\n"
TAIL = ".ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_numbers_with_suffixes():
    assert extracted.value("0.17p") == pytest.approx(0.17e-12)
    assert extracted.value("95f") == pytest.approx(95e-15)
    assert extracted.value("1.68u") == pytest.approx(1.68e-6)
    assert extracted.value("2meg") == pytest.approx(2e6)
    assert extracted.value("3") == 3.0
    with pytest.raises(MeasureError):
        extracted.value("0.5x")


def test_four_fingers_become_one_device_with_their_total_junctions():
    # Two fingers drawn d-to-s and two s-to-d, with the larger end diffusions on the outer fingers.
    body = (
        "X0 s g d vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0\n"
        "X1 s g d vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0\n"
        "X2 d g s vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0\n"
        "X3 d g s vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0\n"
        "C0 d vss 1.5e-15\n"
    )
    text, counts = extracted.reduce(HEAD + body + TAIL)
    [merged] = devices(text)
    found = parameters(merged)
    assert merged[1:5] == ["s", "g", "d", "vss"]
    assert found["m"] == "4"
    # Drain of the merged device is node s: X0 and X1 give 95f each, X2 and X3 their source sides 95f and 0.17p.
    assert extracted.value(found["ad"]) * 4 == pytest.approx(95e-15 * 3 + 0.17e-12)
    assert extracted.value(found["as"]) * 4 == pytest.approx(0.17e-12 + 95e-15 * 3)
    assert extracted.value(found["ps"]) * 4 == pytest.approx(1.68e-6 + 0.88e-6 * 3)
    assert "C0 d vss 1.5e-15" in text
    assert counts == {"devices": 4, "dropped": 0, "merged": 1}


def test_unequal_junctions_in_both_orders():
    small = "ad=0.1p pd=1u as=0.3p ps=2u w=1u l=0.5u"
    large = "ad=0.3p pd=2u as=0.1p ps=1u w=1u l=0.5u"
    for first, second in ((small, large), (large, small)):
        body = f"X0 d g s vss sg13_lv_nmos {first}\nX1 d g s vss sg13_lv_nmos {second}\n"
        [merged] = devices(extracted.reduce(HEAD + body + TAIL)[0])
        assert extracted.value(parameters(merged)["ad"]) == pytest.approx(0.2e-12)
        assert extracted.value(parameters(merged)["pd"]) == pytest.approx(1.5e-6)


def test_series_and_unequal_devices_stay_apart():
    body = (
        "X0 d g mid vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1.3u\n"
        "X1 mid g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1.3u\n"
        "X2 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1.3u\n"
        "X3 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1.3u\n"
        "X4 d s s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1.3u\n"
        "X5 d g s vdda sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1.3u\n"
    )
    text, counts = extracted.reduce(HEAD + body + TAIL)
    assert len(devices(text)) == 6
    assert counts["merged"] == 6


def test_shorted_dummies_are_dropped_and_others_kept():
    body = (
        "X0 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1.3u\n"
        "X1 vdda sw vdda vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u\n"
        "X2 vdda sw vdda vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u\n"
        "X3 a b vss rppd w=0.5u l=10u\n"
        "X4 vss vss vss rppd w=2u l=3.6u\n"
    )
    text, counts = extracted.reduce(HEAD + body + TAIL)
    names = [words[0] for words in devices(text)]
    assert names == ["X1", "X3"]
    assert parameters(devices(text)[0])["m"] == "2"
    assert counts == {"devices": 3, "dropped": 2, "merged": 1}


def test_garbled_netlists_fail():
    with pytest.raises(MeasureError):
        extracted.reduce("X0 d g s vss sg13_lv_nmos w=1u l=1u ad=0 as=0 pd=0 ps=0\n")
    with pytest.raises(MeasureError):
        extracted.reduce(HEAD + "X0 d g s vss sg13_lv_nmos w=1u l=1u\n" + TAIL)
    with pytest.raises(MeasureError):
        extracted.reduce(HEAD + "X0 d g s vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u junk\n" + TAIL)
    with pytest.raises(MeasureError):
        extracted.reduce(HEAD + "X0 d g s vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u\n+ l=1u\n" + TAIL)


def test_missing_input_fails(tmp_path, capsys):
    assert extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "missing" in capsys.readouterr().err
    assert extracted.main([]) == 2
