# ------------------------------------------------------------------------------
# test_inductor3_model.py    inductor3 subcircuit in ngspice against hand values
# ------------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import pytest

from leantank import corners, inductor, ngspice

MODEL     = Path(__file__).resolve().parent.parent / "models" / "inductor3.lib"
DEFAULT   = inductor.Spiral(300, 2, 16, 3)
REVIEW    = inductor.Spiral(250, 3, 10, 3)
TYPICAL   = corners.by_name("typical")
SLOW_HOT  = corners.by_name("slow_hot")
BAND_HZ   = 2.45e9
LOW_HZ    = 100e6
OMEGA     = 2 * math.pi * BAND_HZ
BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def sizes(spiral, **extra):
    """Instance parameters in the kit symbol's order, sizes in metres."""
    values = {"w": f"{spiral.width_um:.10g}e-6", "s": f"{spiral.space_um:.10g}e-6",
              "d": f"{spiral.inner_um:.10g}e-6", "nr_r": spiral.turns, "m": 1}
    values.update(extra)
    return " ".join(f"{key}={value}" for key, value in values.items() if value is not None)


def deck(header, netlist, analysis, results):
    echoes = [f'echo "{name} = $&{name}"' for name in results]
    return "\n".join([
        "* inductor3 model test",
        f".include {MODEL}",
        header,
        *netlist,
        ".control",
        "set num_threads=1",
        *analysis,
        *echoes,
        ".endc",
        ".end",
    ]) + "\n"


def impedance(folder, name, instance, corner, freq_hz):
    """Impedance into LA as L and R, with the other pins as the instance line ties them."""
    text = deck(ngspice.corner_header(corner),
                ["V1 la 0 dc 0 ac 1", instance],
                [f"ac lin 1 {freq_hz:g} {freq_hz:g}",
                 "let z = v(la) / (-i(V1))",
                 f"let l_h = imag(z) / (2 * pi * {freq_hz:g})",
                 "let r_ohm = real(z)"],
                ["l_h", "r_ohm"])
    return ngspice.run(text, folder, name)


def differential(folder, name, parameters, corner=TYPICAL, freq_hz=BAND_HZ):
    """Impedance from LA to LB with LB and B grounded."""
    return impedance(folder, name, f"X1 la lc 0 0 inductor3 {parameters}", corner, freq_hz)


def centre_tap(folder, name, parameters, corner=TYPICAL, freq_hz=BAND_HZ):
    """Impedance from LA to LC with LB open."""
    return impedance(folder, name, f"X1 la 0 lb 0 inductor3 {parameters}", corner, freq_hz)


def substrate(folder, name, parameters, corner=TYPICAL, freq_hz=BAND_HZ):
    """Admittance from the three winding pins tied together to B."""
    text = deck(ngspice.corner_header(corner),
                ["V1 la 0 dc 0 ac 1",
                 "VB b 0 0",
                 f"X1 la la la b inductor3 {parameters}"],
                [f"ac lin 1 {freq_hz:g} {freq_hz:g}",
                 "let y_re = real(i(VB))",
                 "let y_im = imag(i(VB))"],
                ["y_re", "y_im"])
    values = ngspice.run(text, folder, name)
    omega = 2 * math.pi * freq_hz
    return complex(values["y_re"], values["y_im"]), values["y_im"] / omega / 2


# ------------------------------------------------------------------------------
# Inductance
# ------------------------------------------------------------------------------
def test_inductance_by_hand(tmp_path):
    # Mohan et al., octagon, 300 um outside, 2 turns, 16 um wide, 3 um apart:
    #   d_in  = 300 - 2 x 2 x 16 - 2 x 1 x 3     = 230 um
    #   d_avg = (300 + 230) / 2                  = 265 um
    #   rho   = (300 - 230) / (300 + 230)        = 0.132075
    #   ln(2.29 / 0.132075) + 0.19 x rho^2       = 2.852934 + 0.003314 = 2.856248
    #   mu0 x 2^2 x 265e-6 x 1.07 / 2            = 7.126389e-10 H
    #   L = 7.126389e-10 x 2.856248              = 2.035473e-9 H
    values = differential(tmp_path, "default", sizes(DEFAULT), freq_hz=LOW_HZ)
    assert values["l_h"] == pytest.approx(2.035473e-9, rel=1e-3)


def test_inductance_against_kit_pcell_estimate(tmp_path):
    # The kit's inductor3 PCell draws d at its minimum by default (DMIN 25.84u,
    # the same as its inductor_minD for w 2u, s 2.1u and 2 turns) and states
    # lEstim 221.5 pH for that spiral.
    kit_estimate = 221.5e-12
    values = differential(tmp_path, "pcell", "w=2e-6 s=2.1e-6 d=25.84e-6 nr_r=2 m=1",
                          freq_hz=LOW_HZ)

    difference = values["l_h"] / kit_estimate - 1
    print(f"\nkit PCell default: model {values['l_h'] * 1e12:.1f} pH, "
          f"kit estimate 221.5 pH, difference {difference * 100:+.1f}%")
    assert values["l_h"] == pytest.approx(kit_estimate, rel=0.05)


def test_centre_tap_and_coupling(tmp_path):
    # LA to LC alone is one half, L / (2 x (1 + 0.6)), with half the series R
    both = differential(tmp_path, "both", sizes(DEFAULT, csub=0))
    half = centre_tap(tmp_path, "half", sizes(DEFAULT, csub=0))
    assert half["l_h"] == pytest.approx(both["l_h"] / 3.2, rel=1e-3)
    assert half["r_ohm"] == pytest.approx(both["r_ohm"] / 2, rel=1e-3)


def test_multiplier_puts_spirals_in_parallel(tmp_path):
    one = differential(tmp_path, "one", sizes(DEFAULT, csub=0))
    two = differential(tmp_path, "two", sizes(DEFAULT, m=2, csub=0))
    assert two["l_h"] == pytest.approx(one["l_h"] / 2, rel=1e-3)
    assert two["r_ohm"] == pytest.approx(one["r_ohm"] / 2, rel=1e-3)


# ------------------------------------------------------------------------------
# Series resistance and Q
# ------------------------------------------------------------------------------
# Default spiral at 2.45 GHz. The winding is 530 x 8 tan(22.5 deg) = 1756.27 um.
# One bridge of sqrt2 x 19 = 26.87 um is TopMetal1 instead of TopMetal2, and the
# leads add 2 x 19 = 38 um of TopMetal1, so there are 108.087 squares of
# TopMetal2 (3 um, 3800 ppm/K) and 4.054 of TopMetal1 (2 um, 3700 ppm/K).
#
#   sheets       temp   metal  rho        delta    t_eff    part     R
#   0.011/0.018  27 C   TM2    3.300e-8   1.8471   1.4831   2.4050
#                       TM1    3.600e-8   1.9292   1.2451   0.1172   2.5223
#                125 C  TM2    4.529e-8   2.1639   1.6230   3.0162
#                       TM1    4.905e-8   2.2520   1.3254   0.1500   3.1662
#   0.0145/0.021 27 C   TM2    4.350e-8   2.1207   1.6053   2.9288
#                       TM1    4.200e-8   2.0838   1.2858   0.1324   3.0613
#                125 C  TM2    5.970e-8   2.4844   1.7417   3.7048
#                       TM1    5.723e-8   2.4325   1.3635   0.1702   3.8750
#
# rho in ohm m, delta and t_eff in um, parts and R in ohm, part = rho x squares / t_eff
@pytest.mark.parametrize("corner, temp, expected", [
    (TYPICAL,  27,  2.5223),
    (TYPICAL,  125, 3.1662),
    (SLOW_HOT, 27,  3.0613),
    (SLOW_HOT, 125, 3.8750),
])
def test_resistance_by_hand(tmp_path, corner, temp, expected):
    values = differential(tmp_path, "r", sizes(DEFAULT, csub=0),
                          corner=dataclasses.replace(corner, temp=temp))
    assert values["r_ohm"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("corner, temp, expected", [
    (TYPICAL,  27,  2.5223),
    (SLOW_HOT, 125, 3.8750),
])
def test_python_resistance_by_hand(corner, temp, expected):
    resistance = inductor.winding_resistance_ohm(DEFAULT, corner.tm2_rsh, corner.tm1_rsh, temp)
    assert resistance == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("tm1_sheet, temp", [(0, 27), (-0.018, 27), (float("nan"), 27),
                                             (0.018, -300)])
def test_python_resistance_refuses_bad_input(tm1_sheet, temp):
    with pytest.raises(ValueError):
        inductor.winding_resistance_ohm(DEFAULT, 0.011, tm1_sheet, temp)


def test_q_falls_with_temperature(tmp_path):
    # omega L = 31.334 ohm, so Q is 12.42 at 27 C and 9.90 at 125 C (-20.3%)
    cold = differential(tmp_path, "cold", sizes(DEFAULT, csub=0))
    hot = differential(tmp_path, "hot", sizes(DEFAULT, csub=0),
                       corner=dataclasses.replace(TYPICAL, temp=125))
    q_cold = OMEGA * cold["l_h"] / cold["r_ohm"]
    q_hot = OMEGA * hot["l_h"] / hot["r_ohm"]
    fall = 1 - q_hot / q_cold
    print(f"\nQ {q_cold:.2f} at 27 C, {q_hot:.2f} at 125 C, fall {fall * 100:.1f}%")
    assert 0.15 < fall < 0.25


def test_resistor_noise_follows_temperature(tmp_path):
    # The winding resistance must stay a noisy resistor at every temperature,
    # so the open-circuit noise at 1 MHz is 4 k T R at 125 C.
    corner = dataclasses.replace(TYPICAL, temp=125)
    text = deck(ngspice.corner_header(corner),
                ["I1 0 la dc 0 ac 1",
                 f"X1 la lc 0 0 inductor3 {sizes(DEFAULT, csub=0)}"],
                ["noise v(la) I1 lin 1 1e6 1e6",
                 "setplot noise1",
                 "let noise_v = onoise_spectrum"],
                ["noise_v"])
    values = ngspice.run(text, tmp_path, "noise")

    resistance = inductor.winding_resistance_ohm(DEFAULT, corner.tm2_rsh, corner.tm1_rsh, 125)
    expected = math.sqrt(4 * BOLTZMANN * (125 + 273.15) * resistance)
    assert values["noise_v"] == pytest.approx(expected, rel=1e-3)


# ------------------------------------------------------------------------------
# Python and SPICE
# ------------------------------------------------------------------------------
def test_python_and_spice_agree(tmp_path):
    python = inductor.model(REVIEW, SLOW_HOT)
    resistance = inductor.winding_resistance_ohm(REVIEW, SLOW_HOT.tm2_rsh, SLOW_HOT.tm1_rsh,
                                                 SLOW_HOT.temp)
    series = differential(tmp_path, "series", sizes(REVIEW, csub=0), corner=SLOW_HOT)
    _, c_sub = substrate(tmp_path, "substrate", sizes(REVIEW), corner=SLOW_HOT)

    assert series["l_h"] == pytest.approx(python.l_h, rel=0.01)
    assert series["r_ohm"] == pytest.approx(resistance, rel=0.01)
    assert c_sub == pytest.approx(python.c_sub_f, rel=0.01)


def test_substrate_branch_switch(tmp_path):
    python = inductor.model(DEFAULT, TYPICAL)
    present, c_sub = substrate(tmp_path, "present", sizes(DEFAULT, csub=1))
    absent, _ = substrate(tmp_path, "absent", sizes(DEFAULT, csub=0))

    assert c_sub == pytest.approx(python.c_sub_f, rel=0.01)
    assert 4 / present.real == pytest.approx(python.rp_sub_ohm, rel=0.01)
    assert abs(absent) < 1e-9 * abs(present)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    {"nr_r": 0},
    {"nr_r": 2.5},
    {"nr_r": None},
    {"w": 0},
    {"s": 0},
    {"d": "-10e-6"},
    {"d": None},
    {"m": 0},
    {"csub": 2},
    {"freq": 0},
])
def test_bad_parameter_fails(tmp_path, change):
    with pytest.raises(ngspice.SimulationError):
        differential(tmp_path, "bad", sizes(DEFAULT, **change))


def test_single_turn_simulates(tmp_path):
    # nr_r = 1 is the smallest count the check lets through
    spiral = inductor.Spiral(100, 1, 10, 3)
    values = differential(tmp_path, "single", sizes(spiral, csub=0))
    assert values["l_h"] == pytest.approx(inductor.inductance_h(spiral), rel=1e-3)


@pytest.mark.parametrize("sheets", [
    ".param vdd=1.2 tm1_rsh=0.018",
    ".param vdd=1.2 tm2_rsh=0.011",
    ".param vdd=1.2 tm1_rsh=0.018 tm2_rsh=-0.011",
    ".param vdd=1.2 tm1_rsh=0 tm2_rsh=0.011",
])
def test_bad_corner_fails(tmp_path, sheets):
    text = deck(".temp 27\n" + sheets,
                ["V1 la 0 dc 0 ac 1",
                 f"X1 la lc 0 0 inductor3 {sizes(DEFAULT)}"],
                ["ac lin 1 2.45e9 2.45e9",
                 "let z_re = real(v(la) / (-i(V1)))"],
                ["z_re"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(text, tmp_path, "corner")


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
def test_print_default_spiral(tmp_path):
    # Cox is the port capacitance at 1 MHz, Csub what each port loads at 2.45 GHz
    print()
    print(f"{'corner':<10} {'L nH':>6} {'R ohm':>6} {'Q':>6} {'Cox fF':>7} {'Csub fF':>8}")
    for corner in (TYPICAL, SLOW_HOT):
        series = differential(tmp_path, f"{corner.name}_series", sizes(DEFAULT, csub=0),
                              corner=corner)
        _, c_ox = substrate(tmp_path, f"{corner.name}_oxide", sizes(DEFAULT), corner=corner,
                            freq_hz=1e6)
        _, c_sub = substrate(tmp_path, f"{corner.name}_substrate", sizes(DEFAULT), corner=corner)
        q = OMEGA * series["l_h"] / series["r_ohm"]
        print(f"{corner.name:<10} {series['l_h'] * 1e9:6.3f} {series['r_ohm']:6.3f} "
              f"{q:6.2f} {c_ox * 1e15:7.1f} {c_sub * 1e15:8.1f}")
        assert 1.9e-9 < series["l_h"] < 2.1e-9
