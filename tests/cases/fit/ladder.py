# Second solution of the LLCDS2 ladder check

import argparse
import json
import math
import os
import sys

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import numpy as np  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
PARAMETERS = ("is", "nf", "nr", "vaf", "var", "ibei", "nei", "iben", "nen", "gbe", "ibci", "nci", "ibcn", "ncn",
              "gbc", "isp", "np", "isc", "nsc", "gcs", "ava", "avb", "avv")
# Each node's current sum must fall below this share of its largest current. It is looser than the
# fit's 1e-9, because absolute node voltages next to the rail leave about 1e-8 at 1 kOhm and 25 C.
BOUND = 1e-7
START = 1e3
LIMIT = 0.05
SHIFT = 1e-8


class Failed(Exception):
    pass


def npn(p, vt, vc, vb, ve):
    """Currents into c, b, e and bn of one npn13G2 with bn on vss, from the printed parameters"""
    vbe, vbc, vsc = vb - ve, vb - vc, -vc
    forward = math.exp(vbe / (p["nf"] * vt))
    reverse = math.exp(vbc / (p["nr"] * vt))
    transport = p["is"] * (forward - reverse) / (1 + vbe / p["var"] + vbc / p["vaf"])
    base_emitter = (p["ibei"] * (math.exp(vbe / (p["nei"] * vt)) - 1)
                    + p["iben"] * (math.exp(vbe / (p["nen"] * vt)) - 1) + p["gbe"] * vbe)
    base_collector = (p["ibci"] * (math.exp(vbc / (p["nci"] * vt)) - 1)
                      + p["ibcn"] * (math.exp(vbc / (p["ncn"] * vt)) - 1) + p["gbc"] * vbc)
    pnp = p["isp"] * (math.exp(vbc / (p["np"] * vt)) - math.exp(vsc / (p["np"] * vt)))
    well = p["isc"] * (math.exp(vsc / (p["nsc"] * vt)) - 1) + p["gcs"] * vsc
    avalanche = 0.0
    if vbc < 0:
        span = p["avv"] - vbc
        avalanche = (transport - base_collector) * p["ava"] * span * math.exp(-p["avb"] / span)
    into_c = transport - base_collector - well + avalanche
    into_b = base_emitter + base_collector + pnp - avalanche
    into_e = -transport - base_emitter
    return {"c": into_c, "b": into_b, "e": into_e, "bn": -(into_c + into_b + into_e)}


def circuit(mapping, moves):
    """Devices as (collector, base, emitter) and resistors as name: (from, to), as src/llcds.tcl draws them"""
    if mapping == "bc_ladder":
        devices = [("n1", "vdd", "e1"), ("n2", "n1", "e2"), ("n3", "n2", "e3"), ("vss", "n3", "vss")]
        resistors = {"rbias1": ("vdd", "e1"), "rbias2": ("e1", "e2"), "rbias3": ("e2", "e3")}
    elif mapping == "bc_ladder4":
        devices = [("n1", "vdd", "e1"), ("n2", "n1", "e2"), ("n3", "n2", "e3"), ("vss", "n3", "e4")]
        resistors = {"rbias1": ("vdd", "e1"), "rbias2": ("e1", "e2"), "rbias3": ("e2", "e3"), "rbias4": ("e3", "e4")}
    else:
        raise Failed("no ladder mapping %s" % mapping)

    # move a resistor's upper end, to show that the comparison sees it
    for move in moves:
        name, _, node = move.partition("=")
        if name not in resistors or not node:
            raise Failed("cannot move '%s'" % move)
        resistors[name] = (node, resistors[name][1])
    return devices, resistors


def kirchhoff(devices, resistors, fixed, unknowns, p, vt, resistance, values):
    """Current leaving each unknown node, and the largest single term there"""
    voltage = dict(fixed)
    voltage.update(zip(unknowns, values))
    leaving = {node: 0.0 for node in voltage}
    largest = {node: 0.0 for node in voltage}
    for collector, base, emitter in devices:
        currents = npn(p, vt, voltage[collector], voltage[base], voltage[emitter])
        for pin, node in (("c", collector), ("b", base), ("e", emitter), ("bn", "vss")):
            leaving[node] += currents[pin]
            largest[node] = max(largest[node], abs(currents[pin]))
    for upper, lower in resistors.values():
        current = (voltage[upper] - voltage[lower]) / resistance
        leaving[upper] += current
        leaving[lower] -= current
        for node in (upper, lower):
            largest[node] = max(largest[node], abs(current))
    return leaving, largest


def solve(devices, resistors, p, vt, rail, target, steps):
    fixed = {"vdd": rail, "vss": 0.0}
    nodes = {node for device in devices for node in device} | {node for pair in resistors.values() for node in pair}
    unknowns = sorted(nodes - set(fixed))
    values = np.array([rail * (1 - int(node[1]) / 4.0) if node.startswith("n") else rail for node in unknowns])

    def residual(x, resistance):
        leaving, largest = kirchhoff(devices, resistors, fixed, unknowns, p, vt, resistance, x)
        return (np.array([leaving[node] for node in unknowns]),
                max(abs(leaving[node]) / max(largest[node], 1e-30) for node in unknowns))

    # walk R up from 1 kOhm a quarter decade at a time, each solution starting the next
    count = max(0, int(round(4 * math.log10(target / START))))
    for point in range(count + 1):
        resistance = target if point == count else START * 10 ** (point / 4.0)
        for _ in range(steps):
            value, worst = residual(values, resistance)
            if worst < BOUND:
                break

            # Newton on the absolute node voltages, every step held to LIMIT volts
            jacobian = np.empty((len(values), len(values)))
            for column in range(len(values)):
                shifted = values.copy()
                shifted[column] += SHIFT
                jacobian[:, column] = (residual(shifted, resistance)[0] - value) / SHIFT
            try:
                change = np.linalg.solve(jacobian, -value)
            except np.linalg.LinAlgError:
                raise Failed("the node equations are singular at %.4g ohm" % resistance)
            largest = float(np.max(np.abs(change)))
            if largest > LIMIT:
                change *= LIMIT / largest
            values = values + change
        else:
            raise Failed("no solution at %.4g ohm after %d steps: relative residual %.3g" % (
                resistance, steps, residual(values, resistance)[1]))

    voltage = dict(fixed)
    voltage.update(zip(unknowns, values))
    leaving, _ = kirchhoff(devices, resistors, fixed, unknowns, p, vt, target, values)
    return voltage, leaving["vdd"]


def main():
    parser = argparse.ArgumentParser(description="Solve the fit's one-device ladder check a second way")
    parser.add_argument("prediction")
    parser.add_argument("mapping")
    parser.add_argument("corner")
    parser.add_argument("--move", action="append", default=[], help="RESISTOR=NODE, its upper end moved")
    parser.add_argument("--steps", type=int, default=100, help="Newton steps allowed at each R")
    args = parser.parse_args()
    try:
        try:
            with open(args.prediction, encoding="utf-8") as handle:
                prediction = json.load(handle)
        except (OSError, ValueError) as error:
            raise Failed("cannot read %s (%s)" % (args.prediction, error))
        try:
            check = prediction["checks"]["ladder_one_device"]
            corner = prediction["corners"][args.corner]
            p = {name: float(corner["npn13G2"][name]) for name in PARAMETERS}
            vt = BOLTZMANN_OVER_Q * (float(corner["temperature_c"]) + 273.15)
            rail, resistance = float(check["rail_v"]), float(check["r_ohm"])
        except (KeyError, TypeError, ValueError) as error:
            raise Failed("%s lacks %s" % (args.prediction, error))
        if check.get("reverse_diodes") != 0 or check.get("devices_per_stage") != 1:
            raise Failed("%s: the check is not one device a stage without reverse diodes" % args.prediction)

        devices, resistors = circuit(args.mapping, args.move)
        voltage, leak = solve(devices, resistors, p, vt, rail, resistance, args.steps)
    except Failed as error:
        print("ladder: %s" % error, file=sys.stderr)
        return 1

    print(json.dumps({
        "leak_na": leak * 1e9,
        "node_v": {node: voltage[node] for node in sorted(voltage) if node not in ("vdd", "vss")},
        "resistor_na": {name: (voltage[upper] - voltage[lower]) / resistance * 1e9
                        for name, (upper, lower) in sorted(resistors.items())},
    }))
    return 0


if __name__ == "__main__":
    sys.exit(main())
