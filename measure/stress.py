"""Largest terminal voltage of the ZCD's 1.8 V devices over a converter run."""

import numpy as np

# 1.8 V devices of cells/zcd.sp as name, drain, gate, source, bulk
ZCD_DEVICES = (
    ("XNB", "ib", "ib", "vss", "vss"),
    ("XNR", "pref", "ib", "vss", "vss"),
    ("XPR", "pref", "pref", "vdd", "vdd"),
    ("XPA", "pa", "pref", "vdd", "vdd"),
    ("XPB", "pb", "pref", "vdd", "vdd"),
    ("XPC", "gain_out", "pref", "vdd", "vdd"),
    ("XPAK", "cg_bias", "cg_bias", "pa", "pa"),
    ("XPBK", "cg_out", "cg_bias", "pb", "pb"),
    ("XLS", "vss", "vss", "sw_c", "vss"),
    ("XLR", "vss", "vss", "ref_c", "vss"),
    ("XMR", "rd", "cg_bias", "ref_c", "vss"),
    ("XMS", "sd", "cg_bias", "sw_c", "vss"),
    ("XMRK", "cg_bias", "cg_bias", "rd", "vss"),
    ("XMSK", "sm", "cg_bias", "sd", "vss"),
    ("XMG", "gain_mid", "cg_out", "vss", "vss"),
    ("XMGK", "gain_out", "vdd", "gain_mid", "vss"),
    ("XIG_P", "trip", "gain_out", "vdd", "vdd"),
    ("XIG_N", "trip", "gain_out", "vss", "vss"),
    ("XNA_P1", "zc_b", "arm", "vdd", "vdd"),
    ("XNA_P2", "zc_b", "trip", "vdd", "vdd"),
    ("XNA_N1", "zc_b", "trip", "na_mid", "vss"),
    ("XNA_N2", "na_mid", "arm", "vss", "vss"),
    ("XZO_P", "zc", "zc_b", "vdd", "vdd"),
    ("XZO_N", "zc", "zc_b", "vss", "vss"),
)

TERMINAL_PAIRS = (
    ("drain-gate", 1, 2),
    ("gate-source", 2, 3),
    ("drain-source", 1, 3),
    ("source-bulk", 3, 4),
    ("drain-bulk", 1, 4),
)


def zcd_nodes(devices=ZCD_DEVICES):
    """ZCD nets that the waveform file must hold, as zcd_NET columns (vdd and vss excepted)."""
    nets = {net for device in devices for net in device[1:]}
    return sorted(nets - {"vdd", "vss"})


def largest_terminal_voltage(waves, devices=ZCD_DEVICES):
    """Largest |V| between two terminals of any listed device: (volts, device, terminals)."""
    time = waves["time"]
    nets = {"vdd": waves["vdd"], "vss": np.zeros_like(time)}
    for net in zcd_nodes(devices):
        nets[net] = waves[f"zcd_{net}"]
    largest = (0.0, "none", "none")
    for device in devices:
        for terminals, first, second in TERMINAL_PAIRS:
            span = float(np.max(np.abs(nets[device[first]] - nets[device[second]])))
            if span > largest[0]:
                largest = (span, device[0], terminals)
    return largest
