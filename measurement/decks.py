"""Bench decks of the DISTAL line and loop, as text for ngspice."""

TAPS = 64
GROUPS = 8
FINE_CELLS = 32


def code_nodes(prefix):
    """Holding-register inputs of one path, in the order of code_reg's d ports."""
    return ([f"{prefix}_lo{j}" for j in range(8)] + [f"{prefix}_hi{i}" for i in range(8)]
            + [f"{prefix}_f{k}" for k in range(5)])


def code_levels(prefix, coarse, fine, vdd):
    """DC sources that hold a path's code, for open-loop benches."""
    levels = {f"{prefix}_lo{j}": vdd * (coarse % 8 == j) for j in range(8)}
    levels |= {f"{prefix}_hi{i}": vdd * (coarse // 8 == i) for i in range(8)}
    levels |= {f"{prefix}_f{k}": vdd * ((fine >> k) & 1) for k in range(5)}
    return "\n".join(f"v{node} {node} 0 {level:g}" for node, level in levels.items())


def band_levels(band, vdd):
    return "\n".join(f"vb{k} b{k} 0 {vdd * (band > k):g}" for k in range(3))


def wrap(words, first):
    lines, line = [first], ""
    for word in words:
        if len(line) + len(word) > 88:
            lines.append("+ " + line.strip())
            line = ""
        line += word + " "
    if line:
        lines.append("+ " + line.strip())
    return "\n".join(lines)


def source(period, vdd, name="ck_ref", delay=200e-12, edge=100e-12):
    """Reference from a 50 ohm source with 100 ps edges."""
    high = period / 2 - edge
    return (f"vsrc {name}_src 0 pulse(0 {vdd:g} {delay:g} {edge:g} {edge:g} {high:g} {period:g})\n"
            f"rsrc {name}_src {name} 50")


def line_bench(period, band, coarse, vdd, cycles=4):
    """Master coarse line, master and replica paths at a fixed code, with every tap loaded as in the channel."""
    taps = " ".join(f"t{i}" for i in range(1, TAPS))
    off = " ".join(["0"] * 16)
    body = [
        "* SUPPLY AND REFERENCE",
        f"vdd vdd 0 {vdd:g}",
        source(period, vdd),
        "vrst rst_n 0 0",
        "",
        "* RECEIVER",
        "xrx vdd 0 ck_ref ck_in rx",
        "xrx_fine vdd 0 ck_ref ck_fine rx",
        "",
        "* CODES",
        band_levels(band, vdd),
        "\n".join(f"ven{g} en{g} 0 {vdd:g}" for g in range(GROUPS)),
        code_levels("m", coarse, 0, vdd),
        f"vload m_load 0 {vdd:g}",
        "vcal cal 0 0",
        f"vrelease rst_n_release 0 pwl(0 0 100p 0 200p {vdd:g})",
        "",
        "* MASTER LINE AND PATHS",
        wrap(["vdd", "0", "ck_in", "b0", "b1", "b2"] + [f"en{g}" for g in range(GROUPS)] + code_nodes("m")
             + ["m_load", "rst_n_release", "cal", "early"] + taps.split(), "xmaster") + " master",
        "",
        "* CHANNEL MUX LOADS",
        "* The channel's two muxes load every tap, with no tap selected.",
        wrap(["vdd", "0", "ck_in"] + taps.split() + off.split() + ["unused_s"], "xload_s") + " tap_mux",
        wrap(["vdd", "0", "ck_in"] + taps.split() + off.split() + ["unused_r"], "xload_r") + " tap_mux",
        "",
        "* FINE STEP",
        "* Two fine lines at codes 0 and 16 into a detector, as in the master path.",
        wrap(["vdd", "0", "ck_fine", "fine_light"] + ["0"] * FINE_CELLS, "xfine_light") + " fine_line",
        wrap(["vdd", "0", "ck_fine", "fine_heavy"] + ["vdd"] * 16 + ["0"] * 16, "xfine_heavy") + " fine_line",
        "xpd_fine vdd 0 fine_light fine_heavy fine_early pd",
        "",
        ".control",
        "save " + " ".join(["v(ck_in)"] + [f"v(t{i})" for i in range(1, TAPS)]
                           + ["v(xmaster.m_out)", "v(xmaster.r_out)", "v(ck_fine)", "v(fine_light)", "v(fine_heavy)"]),
        f"tran 2p {cycles * period + 200e-12:g} 0 5p",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata line.txt " + " ".join(["v(ck_in)"] + [f"v(t{i})" for i in range(1, TAPS)]
                                      + ["v(xmaster.m_out)", "v(xmaster.r_out)", "v(ck_fine)", "v(fine_light)",
                                         "v(fine_heavy)"]),
        ".endc",
    ]
    return "\n".join(body)


# LOGIC PORTS
# d_cosim binds a Verilog vector most significant bit first.
LOGIC_INPUTS = ["ck_ctl", "rst_n", "early"]
def logic_outputs():
    """Analog nets of the logic's outputs, in the order of loop_top's ports."""
    names = ["b2", "b1", "b0"] + [f"en{g}" for g in reversed(range(GROUPS))]
    for path in "msr":
        names += [f"{path}_hi{i}" for i in reversed(range(8))]
        names += [f"{path}_lo{j}" for j in reversed(range(8))]
        names += [f"{path}_f{k}" for k in reversed(range(5))]
    return names + ["m_load", "ch_load", "cal", "locked", "lost", "cal_fail", "done"]


PROBES = ["ck_in", "xmaster.m_out", "xmaster.r_out", "xchannel.s_edge", "xchannel.r_edge", "ck_out", "ck_ctl"]


def distal_ports():
    """Nets of the distal subcircuit, in its port order."""
    return (["vdd", "0", "ck_ref", "rst_n", "ck_out", "ck_ctl", "early", "b0", "b1", "b2"]
            + [f"en{g}" for g in range(GROUPS)] + code_nodes("m") + ["m_load", "cal"] + code_nodes("s")
            + code_nodes("r") + ["ch_load"])


def control(saved, stop, data, stop_when=None):
    """Transient, accounting and the wrdata file of the saved vectors."""
    lines = [".control", "save " + " ".join(saved)]
    if stop_when:
        lines.append(f"stop when {stop_when}")
    lines += [f"tran 5p {stop:g} 0 25p", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} " + " ".join(saved), ".endc"]
    return lines


def loop_bench(period, vdd, logic, stop, reset=2e-9):
    """The whole channel on transistors with the logic in d_cosim, from power-on reset to the word window."""
    outputs = logic_outputs()
    top = distal_ports()
    probes = [f"v(xdut.{name})" if "." in name or name == "ck_in" else f"v({name})" for name in PROBES]
    saved = probes + ["v(locked)", "v(lost)", "v(done)", "v(early)", "vdd#branch"]
    body = [
        "* SUPPLY, REFERENCE AND RESET",
        f"vdd vdd 0 {vdd:g}",
        source(period, vdd),
        "* The reset falls after the start so that the logic sees an edge on it.",
        f"vrst rst_n 0 pwl(0 {vdd:g} 100p {vdd:g} 200p 0 {reset:g} 0 {reset + 100e-12:g} {vdd:g})",
        "",
        "* CHANNEL",
        wrap(top, "xdut") + " distal",
        "cspine ck_out 0 1p",
        "",
        "* LOGIC",
        "* Bridge delays are set to 1 ps because XSPICE's default of 1 ns would add a logic-cycle offset.",
        wrap(["["] + LOGIC_INPUTS + ["]", "["] + [f"d_{name}" for name in LOGIC_INPUTS] + ["]"], "aadc")
        + " to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        wrap(["["] + [f"d_{name}" for name in LOGIC_INPUTS] + ["]", "["] + [f"d_{name}" for name in outputs] + ["]"],
             "alogic") + " logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{logic}"]',
        wrap(["["] + [f"d_{name}" for name in outputs] + ["]", "["] + outputs + ["]"], "adac") + " to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:g} t_rise=50p t_fall=50p",
        "",
        *control(saved, stop, "loop.txt", f"v(done) > {vdd / 2:g}"),
    ]
    return "\n".join(body)


def pwl(levels, vdd, edge=50e-12):
    """Piecewise-linear source text for a list of (time, bit) steps."""
    points, previous = [f"0 {vdd * levels[0][1]:g}"], levels[0][1]
    for time, bit in levels[1:]:
        if bit != previous:
            points += [f"{time:g} {vdd * previous:g}", f"{time + edge:g} {vdd * bit:g}"]
            previous = bit
    if len(points) == 1:
        return f"{vdd * levels[0][1]:g}"
    return "pwl(" + " ".join(points) + ")"


def code_schedule(prefix, schedule, vdd):
    """Sources for one path's code nets that follow a list of (time, coarse, fine) applications."""
    lines = []
    for node in code_nodes(prefix):
        steps = []
        for time, coarse, fine in schedule:
            if node.startswith(f"{prefix}_lo"):
                bit = coarse % 8 == int(node[len(prefix) + 3:])
            elif node.startswith(f"{prefix}_hi"):
                bit = coarse // 8 == int(node[len(prefix) + 3:])
            else:
                bit = (fine >> int(node[len(prefix) + 2:])) & 1
            steps.append((time, int(bit)))
        lines.append(f"v{node} {node} 0 {pwl(steps, vdd)}")
    return "\n".join(lines)


def locked_bench(period, vdd, band, master, set_schedule, reset_schedule, groups, stop, reset=2e-9):
    """The whole channel on transistors at fixed master codes and a scheduled channel walk, no logic."""
    top = distal_ports()
    saved = ["v(xdut.ck_in)", "v(xdut.xmaster.m_out)", "v(xdut.xmaster.r_out)", "v(ck_out)", "v(early)",
             "vdd#branch"]
    body = [
        "* SUPPLY, REFERENCE AND RESET",
        f"vdd vdd 0 {vdd:g}",
        source(period, vdd),
        f"vrst rst_n 0 pwl(0 {vdd:g} 100p {vdd:g} 200p 0 {reset:g} 0 {reset + 100e-12:g} {vdd:g})",
        "",
        "* CODES",
        band_levels(band, vdd),
        "\n".join(f"ven{g} en{g} 0 {vdd * (g < groups):g}" for g in range(GROUPS)),
        code_levels("m", *master, vdd),
        code_schedule("s", set_schedule, vdd),
        code_schedule("r", reset_schedule, vdd),
        f"vmload m_load 0 {vdd:g}",
        f"vchload ch_load 0 {vdd:g}",
        "vcal cal 0 0",
        "",
        "* CHANNEL",
        wrap(top, "xdut") + " distal",
        "cspine ck_out 0 1p",
        "",
        *control(saved, stop, "locked.txt"),
    ]
    return "\n".join(body)
