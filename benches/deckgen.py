"""Shared pieces of the generated transient decks (benches/gen_residue.py, benches/gen_testmode.py).

Both drive the analog top (cells/adc.sp) with the logic's levels made as the logic makes them: PWL "next
value" sources, registered by XSPICE flip-flops on the real dclk, out 0.5 ns later with 0.2 ns edges.
"""
import math


def supplies(period=166.667):
    """Supply ramp, clock (period in ns, first rise at one period), reset and references of the generated decks."""
    return [
        ".include $ROOT/cells/adc.sp",
        "vdd vdd 0 pwl(0 0 1u {vdd})",
        "vclk clk 0 pulse(0 {vdd} %.3fn 1n 1n %.3fn %.3fn)" % (period, math.floor(500.0 * period - 1e3) / 1e3, period),
        "vrst reset 0 pwl(0 {vdd} 1.25u {vdd} 1.2501u 0)",
        "vrp refp 0 1.3",
        "vrn refn 0 0.5",
    ]


def registers(names):
    """The flip-flops that register each level in `names` (sources n_NAME -> nets NAME) on dclk."""
    lines = [
        "* the logic's registers: next values sampled at dclk, out 0.5 ns later, 0.2 ns edges",
        ".model rb_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)",
        ".model rb_dff d_dff(clk_delay=0.5n set_delay=0.5n reset_delay=0.5n ic=0 rise_delay=1e-12 fall_delay=1e-12)",
        ".model rb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)",
        "a_ck [dclk lo] [d_dclk d_lo] rb_adc",
    ]
    for name in names:
        lines.append(f"a_i_{name} [n_{name}] [dn_{name}] rb_adc")
        lines.append(f"a_f_{name} dn_{name} d_dclk d_lo d_lo dq_{name} dqb_{name} rb_dff")
        lines.append(f"a_o_{name} [dq_{name}] [{name}] rb_dac")
    return lines
