import pytest

from huitile import rules
from huitile.units import nmos, pmos, rppd, um_string


@pytest.mark.parametrize("make", [nmos, pmos])
def test_bounds_just_inside(make):
    assert make("0.15u", "0.13u", 1).finger_nm == 150
    assert make("0.29u", "0.13u", 1).finger_nm == 290
    assert make("0.305u", "0.13u", 1).finger_nm == 305
    assert make("6.005u", "0.13u", 1).w_nm == 6005
    assert make("72u", "0.13u", 12).finger_nm == 6000


@pytest.mark.parametrize("make", [nmos, pmos])
@pytest.mark.parametrize("w, l, fingers, words", [
    ("6u", "0.125u", 1, "l = 0.125u is under the least length 0.13u (Gat.a)"),
    ("0.145u", "0.13u", 1, "under the least 0.15u (Act.a)"),
    ("0.295u", "0.13u", 1, "no multiple of 10 nm"),
    ("0.59u", "0.13u", 2, "no multiple of 10 nm"),
    ("6.0025u", "0.13u", 1, "off the 5 nm grid"),
    ("6u", "0.1325u", 1, "off the 5 nm grid"),
    ("6u", "0.13u", 0, "fingers must be a positive whole number"),
    ("6u", "0.13u", -2, "fingers must be a positive whole number"),
    ("6u", "0.13u", 1.0, "fingers must be a positive whole number"),
    ("6u", "0.13u", True, "fingers must be a positive whole number"),
    ("6u", "0.13u", "2", "fingers must be a positive whole number"),
    ("12.005u", "0.13u", 2, "does not split into 2 whole-nm fingers"),
    ("6.005u", "0.13u", 5, "off the 5 nm grid"),
    ("6um", "0.13u", 1, "must be a size in um"),
])
def test_bounds_just_past(make, w, l, fingers, words):
    with pytest.raises(ValueError) as error:
        make(w, l, fingers)
    assert words in str(error.value)


def test_float_noise_is_refused_not_rounded():
    with pytest.raises(ValueError, match="grid"):
        nmos(0.1 + 0.2 + 5.7000001, 0.13, 1)
    assert nmos(6, 0.13, 1).pcell_params()["w"] == "6u"


def test_exact_decimal_strings_for_pcell_and_netlist():
    unit = nmos("72u", "0.13u", 12)
    assert unit.pcell_params() == {"w": "72u", "l": "0.13u", "ng": "12"}
    assert unit.netlist_line("A_0_1", "XA", "INP", "TAIL", "VSS") == \
        "XMA_0_1 XA INP TAIL VSS sg13_lv_nmos w=72u l=0.13u ng=12 m=1"
    assert pmos(4, 0.5, 2).netlist_line("P", "d", "g", "s", "b") == \
        "XMP d g s b sg13_lv_pmos w=4u l=0.5u ng=2 m=1"
    assert um_string(5999) == "5.999u" and um_string(130) == "0.13u" and um_string(6000) == "6u"


def test_rppd_bounds():
    assert rppd("0.5u", "0.5u").pcell_params() == {"w": "0.5u", "l": "0.5u", "b": "0"}
    assert rppd(2, 1.8).netlist_line("1", "a", "b", "VSS") == \
        "XR1 a b VSS rppd w=2u l=1.8u b=0 m=1"
    for w, l, bends, words in [("0.495u", "1u", 0, "least rppd width 0.5u (Rppd.a)"),
                               ("1u", "0.495u", 0, "least rppd length 0.5u (Rppd.e)"),
                               ("1u", "1.0025u", 0, "grid"),
                               ("1u", "1u", -1, "bends"),
                               ("1u", "1u", 1.5, "bends")]:
        with pytest.raises(ValueError, match=words.replace("(", r"\(").replace(")", r"\)")):
            rppd(w, l, bends)


def test_geometry_matches_the_pcell_at_l_013():
    unit = nmos("12u", "0.13u", 2)
    assert unit.pitch == 510
    assert unit.width == 300 + 2 * 510
    assert unit.gate_left(0) == 340
    narrow = nmos("0.2u", "0.13u", 1)
    assert narrow.gate_contact_space == rules.CONT_ACTIV_ENCLOSURE.value + rules.GATE_ACTIV_SPACE.value
