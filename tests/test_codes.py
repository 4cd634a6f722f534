import numpy as np
import pytest

from anidi import codes

UNITS = {10: 15, 9: 8, 8: 4, 7: 2, 6: 1, 5: 1, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}


def split_array(unit="10f", bridge="10f", lsb_parasitic=None, top_parasitic=None):
    lines = [".subckt cdac top lsb b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vss"]
    count = 0
    for bit, units in UNITS.items():
        for _ in range(units):
            lines.append(f"c{count} {'top' if bit >= 5 else 'lsb'} b{bit} {unit}")
            count += 1
    lines.append(f"cbridge top lsb {bridge}")
    if lsb_parasitic:
        lines.append(f"cplsb lsb vss {lsb_parasitic}")
    if top_parasitic:
        lines.append(f"cptop top vss {top_parasitic}")
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


def weights_of(text):
    ports, caps = codes.capacitors(text, "tt")
    single = codes.bit_weights(ports, caps)
    return codes.differential_weights(single, single)


def test_ideal_array_gives_binary_weights():
    weights, dither = weights_of(split_array())
    ideal, ideal_dither = codes.ideal_weights()
    assert np.allclose(weights, ideal, atol=1e-9)
    assert np.allclose(dither, ideal_dither, atol=1e-9)


def test_lsb_parasitic_shrinks_the_lsb_array():
    # 25.6 fF is 2.56 units on the LSB node: d4 to d0 weigh 31 / 34.56 of d5
    weights, _ = weights_of(split_array(lsb_parasitic="25.6f"))
    assert sum(weights[:5]) / weights[5] == pytest.approx(31 / 34.56, rel=1e-9)
    assert weights[10] / weights[5] == pytest.approx(15, rel=1e-9)


def test_top_parasitic_scales_every_weight_alike():
    ports, caps = codes.capacitors(split_array(top_parasitic="12f"), "tt")
    loaded = codes.bit_weights(ports, caps)
    ports, caps = codes.capacitors(split_array(), "tt")
    bare = codes.bit_weights(ports, caps)
    assert np.allclose(loaded / bare, loaded[0] / bare[0])
    assert loaded[10] < bare[10]


def test_mim_units_use_the_kit_area_capacitance():
    text = split_array().replace(" 10f", " 10f")
    lines = text.splitlines()
    lines.insert(1, "xunit top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
    ports, caps = codes.capacitors("\n".join(lines), "tt")
    assert caps[0][2] == pytest.approx(2e-15 * 2.15 * 2.15, rel=1e-6)
    ports, caps = codes.capacitors("\n".join(lines), "ss_cold")
    assert caps[0][2] > 2e-15 * 2.15 * 2.15


def test_reconstruction_removes_the_dither():
    weights, dither = codes.ideal_weights()
    raw = [[0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 1], [1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1]]
    result = codes.reconstruct(raw, [[1, 0, 0], [0, 0, 1]], weights, dither)
    assert result == pytest.approx([486 - 0.5, 513 - 2.0])


@pytest.mark.parametrize("text", [
    ".subckt other top lsb\nc1 top lsb 1f\n.ends\n",
    ".subckt cdac top lsb b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vss\nc1 top lsb\n.ends\n",
    ".subckt cdac top lsb b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vss\nx1 top b0 sky130_fd_pr__cap_mim_m3_1 w=2\n.ends\n",
    ".subckt cdac top lsb b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vss\nc1 top b0 10q\n.ends\n",
    ".subckt cdac top lsb b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vss\nr1 top b0 1k\n.ends\n",
    ".subckt cdac top lsb b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vss\nc1 top b0 1f\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(codes.NetlistError):
        codes.capacitors(text, "tt")


def test_garbled_decisions_fail():
    weights, dither = codes.ideal_weights()
    with pytest.raises(ValueError):
        codes.reconstruct([[2] + [0] * 10], [[0, 0, 0]], weights, dither)
    with pytest.raises(ValueError):
        codes.reconstruct([[0] * 10], [[0, 0, 0]], weights, dither)
    with pytest.raises(ValueError):
        codes.differential_weights(np.ones(11), -np.ones(11))


def test_substrate_node_tied_by_a_short_counts_as_ground():
    direct = weights_of(split_array(lsb_parasitic="25.6f"))[0]
    text = split_array().replace(".ends cdac", "cplsb lsb untied_substrate 25.6f\n"
                                 "r0 untied_substrate vss 1m\nr1 untied_substrate vss 1e15\n.ends cdac")
    assert np.allclose(weights_of(text)[0], direct, atol=1e-9)
    # the same short written the other way round
    text = text.replace("r0 untied_substrate vss 1m", "r0 vss untied_substrate 1m")
    assert np.allclose(weights_of(text)[0], direct, atol=1e-9)


def test_a_real_resistor_in_the_array_fails():
    text = split_array().replace(".ends cdac", "r0 lsb vss 1k\n.ends cdac")
    with pytest.raises(codes.NetlistError):
        codes.capacitors(text, "tt")
