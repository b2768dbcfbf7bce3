#!/usr/bin/env python3
"""Margins into saturation from the operating point that benches/headroom.sp wrote (show.txt).

PSP103 reports vds and vdss (the drain saturation voltage) as magnitudes for both polarities;
vsat = vds - vdss is the margin. Prints every DAC (xcore) and comparator (xcomp) device, and
sat_margin_min_mv over those that must stay saturated in the constant ramp: the unit sources,
cascodes and CAP-side steering switches of sc_core, and the comparator's bias, its two tails
and its resistor-loaded input pair (the output pair and mirror have switched at this point
and are not judged). Exits non-zero if a device is missing or a value can't be read.
"""
import os
import re
import sys

MUST = re.compile(r"^xcore\.(xu\d+_\d+|xc\d|xsc\d)\.|^xcomp\.(xmbn|xmbp|xmt1|xm1a|xm1b|xmt2)\.")


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "show.txt")
    devices = {}
    names = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "device":
                names = words[1:]
            elif words[0] in ("vds", "vdss", "vsat", "ids") and names:
                if len(words) - 1 != len(names):
                    sys.exit(f"headroom_post: {words[0]} has {len(words) - 1} values for {len(names)} devices")
                for name, word in zip(names, words[1:]):
                    if word.startswith("?"):
                        continue  # sources, capacitors and resistors have no such values
                    devices.setdefault(name, {})[words[0]] = float(word)
    # Device names look like n.xcore.xu5_3.nsg13_lv_pmos; keep the instance path.
    table = {}
    for name, values in devices.items():
        path_name = re.sub(r"^n\.", "", name).rsplit(".", 1)[0]
        if path_name.startswith(("xcore.", "xcomp.")):
            table[path_name] = values
    judged = [name for name in table if MUST.match(name + ".")]
    if len([n for n in judged if n.startswith("xcore.xu")]) != 64:
        sys.exit(f"headroom_post: found {len([n for n in judged if n.startswith('xcore.xu')])} DAC unit sources, not 64")
    for name in ("xcomp.xmbn", "xcomp.xmbp", "xcomp.xmt1", "xcomp.xm1a", "xcomp.xm1b", "xcomp.xmt2"):
        if name not in judged:
            sys.exit(f"headroom_post: comparator device {name} not found")
    for name in sorted(table):
        v = table[name]
        mark = "judged" if name in judged else "not judged (switch or logic)"
        print(f"device {name}: vds {v['vds']:.4f} V, vdsat {v['vdss']:.4f} V, margin {v['vsat'] * 1e3:.1f} mV, "
              f"ids {abs(v['ids']) * 1e6:.3f} uA, {mark}")
    worst = min(judged, key=lambda n: table[n]["vsat"])
    print(f"least margin: {worst}")
    print(f"sat_margin_min_mv = {table[worst]['vsat'] * 1e3:.1f}")


if __name__ == "__main__":
    main()
