#!/usr/bin/env python3
"""Block runs that give the real-number model its parameters, at the corner and mismatch sample
that signoff sets (SIGNOFF_HEADER, SIGNOFF_NETLIST), and the parameter file that the model reads.

model/char_dc.sp gives the per-code currents I_K, the all-on current I_all and V_REF;
model/char_tran.sp gives, on sc_top, three measured cycles (K = 63, 0, 32): CAP crossing V_REF
(x_K), OUT rising (r_K) and falling (f_K), each after the clock edge that opens the VAR state:
  VAR lengths   t_msb  = (x_0 - x_32) * I_all / (I_32 - I_0)                    group 5
                t_lsbs = ((x_0 - x_63) * I_all - t_msb (I_32 - I_0)) / (I_63 - I_32)  groups 0-4
  capacitance   C      = I_all / slope of the constant ramp
  ramp start    t_open = x_0 - t_lsbs - (C V_REF - I_0 t_lsbs) / I_all
  charge        q_K    = I_0 t_lsbs + (I_K - I_0 - I_msb) t_lsbs + I_msb t_msb  (I_msb with K >= 32)
  ramp's start  v_K    = q_K / C, and the comparator delay t_d(v_K) = r_K - x_K
  OUT high      t_high = mean of f_K - r_K
so that t_edge = t_open + t_lsbs + (C V_REF - q_K) / I_all + t_d(q_K / C) after the clock edge
that opens the VAR state (the stile-clock design description, section 1). The two VAR lengths are
the two halves' own: each group's lines have their own delays (and their own mismatch).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_STATE = 1.25e-9
FIGURE = re.compile(r"^\s*(char_[a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def fail(message):
    print(f"characterise: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set: run through signoff (a command bench)")
    return [os.environ[name] for name in names]


def compose(deck, folder, header, netlist):
    """The deck as ngspice runs it: the title line, the corner's header and the blocks' netlist,
    then the deck's body with the project's paths made absolute."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:])
    body = body.replace("../spice/", os.path.join(ROOT, "spice") + "/")
    body = body.replace("$ROOT", ROOT)
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_ngspice(deck, folder):
    """Runs one deck in batch; every 'char_... = number' line of its output, by name."""
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        fail(f"ngspice exited {status} on {deck} (see {log})")
    # a failed gmin stepping is a warning when source stepping then completes the operating point
    recovered = "source stepping completed" in text.lower()
    for bad in ("error", "failed", "no such vector", "not found"):
        for line in text.splitlines():
            lower = line.lower()
            if bad in lower and not line.startswith("Note:") and not (
                    recovered and "gmin stepping failed" in lower):
                fail(f"{deck}: '{line.strip()}' (see {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name):
    if name not in figures:
        fail(f"no {name} in the characterisation runs")
    return figures[name]


def derive(dc, tran):
    # the 64 codes from code 0 and each group alone: the groups' currents add
    base = need(dc, "char_i_a_code0")
    group = [need(dc, f"char_i_a_code{1 << g}") - base for g in range(6)]
    current = [base + sum(group[g] for g in range(6) if code >> g & 1) for code in range(64)]
    sum_error = current[63] / need(dc, "char_i_a_code63") - 1
    if abs(sum_error) > 1e-3:
        fail(f"the groups' currents do not add: code 63 {sum_error * 100:.3f}% off their sum")
    i_all = need(dc, "char_i_all_a")
    v_ref = need(tran, "char_vref_v")
    v_ref_dc = need(dc, "char_vref_dc_v")
    if abs(v_ref - v_ref_dc) > 0.5e-3:
        fail(f"V_REF {v_ref:.5f} V in the transient against {v_ref_dc:.5f} V in the dc run: "
             "the two decks drew different mismatch samples")
    ps = 1e-12
    cross = {code: need(tran, f"char_cross_{code}_ps") * ps for code in (0, 32, 63)}
    outl = {code: need(tran, f"char_outl_{code}_ps") * ps for code in (0, 32, 63)}
    rise = {code: need(tran, f"char_rise_{code}_ps") * ps for code in (0, 32, 63)}
    fall = {code: need(tran, f"char_fall_{code}_ps") * ps for code in (0, 32, 63)}
    # VAR length of group 5 (the K = 32 cycle) and of groups 0 to 4 (the rest of K = 63): the
    # groups' lines have their own delays, so the halves of the code see their own VAR lengths
    i_msb = current[32] - current[0]
    i_lsbs = current[63] - current[32]
    t_var_msb = (cross[0] - cross[32]) * i_all / i_msb
    t_var_lsbs = ((cross[0] - cross[63]) * i_all - t_var_msb * i_msb) / i_lsbs
    cap = i_all / (need(tran, "char_slope_vpns") * 1e9)
    t_open = cross[0] - t_var_lsbs - (cap * v_ref - current[0] * t_var_lsbs) / i_all
    q_var = {0: current[0] * t_var_lsbs, 32: current[0] * t_var_lsbs + i_msb * t_var_msb}
    q_var[63] = q_var[32] + i_lsbs * t_var_lsbs
    ramp_start = {code: q_var[code] / cap for code in (0, 32, 63)}
    t_d = {code: rise[code] - cross[code] for code in (0, 32, 63)}
    t_outl_to_out = sum(rise[code] - outl[code] for code in (0, 32, 63)) / 3
    t_high = sum(fall[code] - rise[code] for code in (0, 32, 63)) / 3
    # RST rises this long after the clock's fall in the last state (L = 4: 3.5 states in)
    t_rst = need(tran, "char_rst_63_ps") * ps - 3.5 * T_STATE
    params = {
        "i_all": i_all, "v_ref": v_ref, "cap": cap, "t_var_msb": t_var_msb,
        "t_var_lsbs": t_var_lsbs, "t_open": t_open,
        "v_start_0": ramp_start[0], "t_d_0": t_d[0],
        "v_start_32": ramp_start[32], "t_d_32": t_d[32],
        "v_start_63": ramp_start[63], "t_d_63": t_d[63],
        "t_outl_to_out": t_outl_to_out, "t_high": t_high, "t_rst": t_rst,
    }
    for code in range(64):
        params[f"i_code_{code:02d}"] = current[code]
    return params


def write(params, path):
    with open(path, "w") as handle:
        handle.write("# parameters of the stile-clock model, written by model/characterise.py "
                     "from this corner's and sample's block runs; SI units\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9e}\n")


def characterise(folder):
    """Runs both decks in folder and writes folder/model_params.txt; returns the parameters."""
    header, netlist, _ = environment()
    dc = run_ngspice(compose("model/char_dc.sp", folder, header, netlist), folder)
    tran = run_ngspice(compose("model/char_tran.sp", folder, header, netlist), folder)
    params = derive(dc, tran)
    write(params, os.path.join(folder, "model_params.txt"))
    return params


def main():
    folder = environment()[2]
    params = characterise(folder)
    for name in ("t_var_msb", "t_var_lsbs", "t_open", "t_d_0", "t_d_32", "t_d_63", "t_high"):
        print(f"{name}_ps = {params[name] * 1e12:.3f}")
    print(f"cap_pf = {params['cap'] * 1e12:.5f}")
    print(f"v_ref_mv = {params['v_ref'] * 1e3:.3f}")
    print(f"i_all_ua = {params['i_all'] * 1e6:.4f}")


if __name__ == "__main__":
    main()
