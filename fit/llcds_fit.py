# LLCDS device fit and leakage prediction

import argparse
import json
import math
import os
import sys
import time

# Hold BLAS to one thread before numpy loads, because the fit runs beside ngspice jobs
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import numpy as np  # noqa: E402

try:
    from scipy.optimize import least_squares  # noqa: E402
except ImportError:
    sys.exit("llcds_fit: scipy is missing from %s (python3 -m pip install scipy)" % sys.executable)

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
CORNERS = ("typ_25", "typ_125", "leaky_125")
MAPPINGS = ("bc_shared", "bc_stage", "bc_ladder", "bc_ladder4")
LADDERS = ("bc_ladder", "bc_ladder4")

# Emitter nodes that each mapping adds to n1 to n3 as unknowns
EMITTERS = {"bc_shared": 1, "bc_stage": 4, "bc_tied": 0, "bc_ladder": 3, "bc_ladder4": 4}

STAGES = 4
DEVICES = 15
REVERSE_DIODES = 4
RAIL = 1.32
COLUMNS = ("v_c", "v_b", "v_e", "i_c", "i_b", "i_e", "i_bn")
TRANSISTOR_SWEEPS = ("forward_gummel", "inverse_gummel", "eb_reverse", "bc_reverse", "forward_output",
                     "inverse_output")
DIODE_SWEEP = "diode_reverse"
LEAST_ROWS = 20

# Bias ranges: the fit takes junctions a little past the string's own range, the errors are judged on it
FIT_FORWARD = 0.65
FIT_REVERSE = 1.5
STRING_FORWARD = 0.6
STRING_REVERSE = 1.4

# Below this current the log residual turns linear, so a pin that carries nothing does not steer the fit
KNEE = 1e-16

# A pin current counts in the error report when it is above 1 fA and 1% of the largest at its point
ERROR_FLOOR = 1e-15
ERROR_SHARE = 0.01

GRID = [10.0 ** (3 + index / 16.0) for index in range(97)]

# Above the swept range the string is solved on to 10 TOhm, where the floor onset may lie when R still
# carries a share of the current at 1 GOhm
BEYOND = [10.0 ** (9 + index / 16.0) for index in range(1, 65)]
DECADES = [10.0 ** power for power in range(3, 10)]
INNER_MARGIN = 0.01
BAND_LEVEL = 1.10
BAND_SPAN = 2.0
ONSET_FACTOR = 2.0
ONSET_BAND = (4.0, 1.25)

# Newton limits: a node's current sum must fall below this share of its largest current
RESIDUAL_BOUND = 1e-9
NEWTON_STEPS = 200
NEWTON_LIMIT = 0.05
DIFFERENCE = 1e-7

CHECK_RAIL = 2.0
CHECK_LADDER_OHM = 1e7

# The thesis's regions for LLCDS2 (its equation 24): transistors 1, 2 and 4 saturated, 3 active
ASSUMED = ("saturated", "saturated", "active", "saturated")

TRANSISTOR = [
    # name, log scale, initial, low, high, meaning
    ("is", True, 1e-16, 1e-30, 1e-6, "transport saturation current (A)"),
    ("nf", False, 1.0, 0.9, 1.5, "forward ideality"),
    ("nr", False, 1.0, 0.9, 1.5, "inverse ideality"),
    ("vaf", True, 100.0, 1.0, 1e5, "forward Early voltage, set by V_BC (V)"),
    ("var", True, 5.0, 2.0, 1e5, "inverse Early voltage, set by V_BE (V)"),
    ("ibei", True, 1e-19, 1e-32, 1e-6, "ideal base-emitter saturation current (A)"),
    ("nei", False, 1.0, 0.9, 1.5, "ideal base-emitter ideality"),
    ("iben", True, 1e-15, 1e-32, 1e-6, "non-ideal base-emitter saturation current (A)"),
    ("nen", False, 2.0, 1.3, 4.0, "non-ideal base-emitter ideality"),
    ("gbe", True, 1e-12, 1e-20, 1e-6, "base-emitter shunt conductance (S)"),
    ("ibci", True, 1e-19, 1e-32, 1e-6, "ideal base-collector saturation current (A)"),
    ("nci", False, 1.0, 0.9, 1.5, "ideal base-collector ideality"),
    ("ibcn", True, 1e-14, 1e-32, 1e-6, "non-ideal base-collector saturation current (A)"),
    ("ncn", False, 2.0, 1.3, 4.0, "non-ideal base-collector ideality"),
    ("gbc", True, 1e-12, 1e-20, 1e-6, "base-collector shunt conductance (S)"),
    ("isp", True, 1e-19, 1e-32, 1e-6, "substrate p-n-p transport saturation current (A)"),
    ("np", False, 1.0, 0.9, 1.5, "substrate p-n-p ideality"),
    ("isc", True, 1e-15, 1e-32, 1e-6, "collector-substrate saturation current (A)"),
    ("nsc", False, 1.0, 0.9, 3.0, "collector-substrate ideality"),
    ("gcs", True, 1e-12, 1e-20, 1e-6, "collector-substrate shunt conductance (S)"),
    ("ava", True, 1e-1, 1e-8, 1e3, "base-collector weak avalanche factor"),
    ("avb", False, 5.0, 0.0, 50.0, "base-collector weak avalanche exponent (V)"),
]

# The weak avalanche takes the base-collector junction's reverse voltage plus this built-in voltage
AVALANCHE_BUILT_IN = 0.6
DIODE = [
    ("ir", True, 1e-12, 1e-30, 1e-3, "reverse saturation current into c (A)"),
    ("nr", False, 1.0, 0.5, 4.0, "ideality of the saturating part"),
    ("gr", True, 1e-12, 1e-20, 1e-3, "shunt conductance into c (S)"),
    ("irs", True, 1e-12, 1e-30, 1e-3, "part of it that leaves by bn (A)"),
    ("nrs", False, 1.0, 0.5, 4.0, "ideality of the substrate part"),
    ("grs", True, 1e-12, 1e-20, 1e-3, "shunt conductance to bn (S)"),
]

BAND_RULE = ("with an inner minimum, the contiguous R range around the least predicted leakage in which "
             "the leakage stays within %g%% of it, widened to at least a factor %g either side of optimum_r_ohm; "
             "without one, [onset at factor %g, onset at factor %g] of the leakage with R open"
             % ((BAND_LEVEL - 1) * 100, BAND_SPAN, ONSET_BAND[0], ONSET_BAND[1]))


class Broken(Exception):
    pass


def progress(message):
    print("llcds_fit: %s" % message, file=sys.stderr, flush=True)


def rounded(values, digits=4):
    if isinstance(values, dict):
        return {key: rounded(value, digits) for key, value in values.items()}
    if isinstance(values, (list, tuple)):
        return [rounded(value, digits) for value in values]
    if isinstance(values, (bool, str)) or values is None:
        return values
    value = float(values)
    if value == 0 or not math.isfinite(value):
        return value
    return float("%.*g" % (digits, value))


# Device files

def read_sweep(path):
    if not os.path.isfile(path):
        raise Broken("the device file %s is missing" % path)
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Broken("cannot read the device file %s (%s)" % (path, error))
    if not any(line.strip() for line in lines):
        raise Broken("the device file %s is empty" % path)

    temperature = None
    header = None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            words = text[1:].split()
            if words[:1] == ["temperature:"]:
                try:
                    temperature = float(words[1])
                except (IndexError, ValueError):
                    raise Broken("%s line %d: cannot read the temperature in '%s'" % (path, number, text))
            continue
        if header is None:
            header = [word.strip() for word in text.split(",")]
            if tuple(header) != COLUMNS:
                raise Broken("%s line %d: the header is '%s', not '%s'" % (path, number, text, ",".join(COLUMNS)))
            continue
        fields = text.split(",")
        if len(fields) != len(COLUMNS):
            raise Broken("%s line %d holds %d fields, not %d" % (path, number, len(fields), len(COLUMNS)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise Broken("%s line %d: '%s' is not a row of numbers" % (path, number, text))
        if not all(math.isfinite(value) for value in values):
            raise Broken("%s line %d: '%s' holds a value that is not finite" % (path, number, text))
        rows.append(values)

    if header is None:
        raise Broken("the device file %s has no header line %s" % (path, ",".join(COLUMNS)))
    if temperature is None:
        raise Broken("the device file %s gives no '# temperature:' line" % path)
    if len(rows) < LEAST_ROWS:
        raise Broken("the device file %s holds %d rows, fewer than %d" % (path, len(rows), LEAST_ROWS))
    return temperature, np.array(rows)


def read_corner(folder, corner):
    sweeps = {}
    temperatures = set()
    for name in TRANSISTOR_SWEEPS + (DIODE_SWEEP,):
        temperature, data = read_sweep(os.path.join(folder, corner, name + ".csv"))
        temperatures.add(temperature)
        sweeps[name] = data
    if len(temperatures) != 1:
        raise Broken("the device files of %s give different temperatures (%s)" % (corner, sorted(temperatures)))
    return temperatures.pop(), sweeps


# Device equations

def unpack(table, vector):
    return {entry[0]: (10.0 ** value if entry[1] else value) for entry, value in zip(table, vector)}


def pack(table, values):
    return np.array([math.log10(values[entry[0]]) if entry[1] else values[entry[0]] for entry in table])


def transistor(p, vt, vc, vb, ve):
    """Pin currents of one npn13G2 (into c, b, e and bn) with bn at 0"""
    return junction_currents(p, vt, vb - ve, vb - vc, -vc)


def junction_currents(p, vt, vbe, vbc, vsc):
    """Pin currents of one npn13G2 from its junction voltages"""
    early = 1.0 / (1.0 + vbe / p["var"] + vbc / p["vaf"])
    transport = p["is"] * (np.expm1(vbe / (p["nf"] * vt)) - np.expm1(vbc / (p["nr"] * vt))) * early
    emitter = (p["ibei"] * np.expm1(vbe / (p["nei"] * vt)) + p["iben"] * np.expm1(vbe / (p["nen"] * vt))
               + p["gbe"] * vbe)
    collector = (p["ibci"] * np.expm1(vbc / (p["nci"] * vt)) + p["ibcn"] * np.expm1(vbc / (p["ncn"] * vt))
                 + p["gbc"] * vbc)
    substrate = p["isp"] * (np.expm1(vbc / (p["np"] * vt)) - np.expm1(vsc / (p["np"] * vt)))
    well = p["isc"] * np.expm1(vsc / (p["nsc"] * vt)) + p["gcs"] * vsc

    # the avalanche current flows only while the base-collector junction is reversed
    span = AVALANCHE_BUILT_IN - np.minimum(vbc, 0.0)
    avalanche = np.where(vbc < 0, (transport - collector) * p["ava"] * span * np.exp(-p["avb"] / span), 0.0)
    return (transport - collector - well + avalanche, emitter + collector + substrate - avalanche,
            -transport - emitter, well - substrate)


def diode(p, vt, v):
    """Currents into c and out of bn of one npn13G2v with c at v and b = e = bn = 0"""
    into = p["ir"] * -np.expm1(-v / (p["nr"] * vt)) + p["gr"] * v
    out = p["irs"] * -np.expm1(-v / (p["nrs"] * vt)) + p["grs"] * v
    return into, out


def forward_beta(p, vt, vbe):
    """Collector over base current at V_BC = V_SC = 0"""
    vbe = np.asarray(vbe, dtype=float)
    ic, ib, ie, ibn = junction_currents(p, vt, vbe, np.zeros_like(vbe), np.zeros_like(vbe))
    return ic / ib


def inverse_beta(p, vt, vbc):
    """Emitter over base current at V_BE = V_SC = 0, the substrate p-n-p's share counted in the base"""
    vbc = np.asarray(vbc, dtype=float)
    ic, ib, ie, ibn = junction_currents(p, vt, np.zeros_like(vbc), vbc, np.zeros_like(vbc))
    return ie / ib


# Fit

def junctions(data):
    vc, vb, ve = data[:, 0], data[:, 1], data[:, 2]
    return np.column_stack((vb - ve, vb - vc, -vc))


def within(data, forward, reverse):
    voltages = junctions(data)
    return np.all((voltages <= forward + 1e-9) & (voltages >= -reverse - 1e-9), axis=1)


def log_current(current):
    return np.arcsinh(current / KNEE)


def slope(voltage, current, low, high):
    """Slope and intercept current of a straight stretch of ln(current) against voltage"""
    keep = (voltage >= low) & (voltage <= high) & (current > 0)
    if keep.sum() < 3:
        return None
    gradient, intercept = np.polyfit(voltage[keep], np.log(current[keep]), 1)
    return gradient, math.exp(intercept)


def initial_transistor(sweeps, vt):
    values = {entry[0]: entry[2] for entry in TRANSISTOR}

    # take starting values from the straight stretches of the Gummel plots
    forward = sweeps["forward_gummel"]
    inverse = sweeps["inverse_gummel"]
    reverse = sweeps["bc_reverse"]
    guesses = [
        ("is", "nf", forward[:, 1], -forward[:, 5], 0.45, 0.6),
        (None, "nr", inverse[:, 1], inverse[:, 5], 0.45, 0.6),
        ("ibei", "nei", forward[:, 1], forward[:, 4], 0.55, 0.65),
        ("ibci", "nci", inverse[:, 1], inverse[:, 4] + inverse[:, 6], 0.55, 0.65),
        ("isp", "np", inverse[:, 1], -inverse[:, 6], 0.45, 0.6),
    ]
    for current_name, ideality_name, voltage, current, low, high in guesses:
        found = slope(voltage, current, low, high)
        if found is None:
            continue
        gradient, saturation = found
        if gradient > 0:
            values[ideality_name] = min(max(1.0 / (gradient * vt), 0.95), 1.4)
        if current_name is not None:
            values[current_name] = min(max(saturation, 1e-30), 1e-7)
    for name, voltage, current in (("iben", forward[:, 1], forward[:, 4]), ("ibcn", inverse[:, 1], inverse[:, 4])):
        pick = np.argmin(abs(voltage - 0.3))
        values[name] = min(max(current[pick] / math.exp(0.3 / (2 * vt)), 1e-30), 1e-7)
    values["isc"] = min(max(-reverse[np.argmin(abs(reverse[:, 0] - 0.5)), 6] - 0.5e-12, 1e-20), 1e-7)
    return values


# Stages of the extraction, each fitting its own parameters to its own sweeps before the joint fit
STAGED = [
    (("eb_reverse", "bc_reverse"), ("gbe", "gbc", "gcs", "isc", "nsc")),
    (("forward_gummel",), ("is", "nf", "ibei", "nei", "iben", "nen")),
    (("inverse_gummel",), ("nr", "ibci", "nci", "ibcn", "ncn", "isp", "np")),
    (("eb_reverse", "forward_output", "inverse_output"), ("vaf", "var", "ava", "avb")),
]


def least(table, values, names, data, vt, evaluations):
    """Fit the named parameters to the rows of data in log current, holding the others"""
    measured = log_current(data[:, 3:7])
    chosen = [entry for entry in table if entry[0] in names]

    def residual(vector):
        p = dict(values)
        p.update(unpack(chosen, vector))
        modelled = log_current(np.column_stack(transistor(p, vt, data[:, 0], data[:, 1], data[:, 2])))
        return (modelled - measured).ravel()

    low = pack(chosen, {entry[0]: entry[3] for entry in chosen})
    high = pack(chosen, {entry[0]: entry[4] for entry in chosen})
    start = np.clip(pack(chosen, values), low + 1e-9, high - 1e-9)
    result = least_squares(residual, start, bounds=(low, high), method="trf", x_scale="jac",
                           max_nfev=evaluations, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not np.all(np.isfinite(result.x)):
        raise Broken("the transistor fit gave no finite parameters for %s" % ", ".join(names))
    fitted = dict(values)
    fitted.update(unpack(chosen, result.x))
    return fitted, result


def fit_transistor(sweeps, vt):
    values = initial_transistor(sweeps, vt)
    for names, parameters in STAGED:
        data = np.vstack([sweeps[name] for name in names])
        values, result = least(TRANSISTOR, values, parameters, data[within(data, FIT_FORWARD, FIT_REVERSE)], vt, 1000)

    data = np.vstack([sweeps[name] for name in TRANSISTOR_SWEEPS])
    return least(TRANSISTOR, values, [entry[0] for entry in TRANSISTOR], data[within(data, FIT_FORWARD, FIT_REVERSE)],
                 vt, 4000)


def fit_diode(data, vt):
    voltage = data[:, 0]
    measured = log_current(np.column_stack((data[:, 3], -data[:, 6])))

    def residual(vector):
        p = unpack(DIODE, vector)
        return (log_current(np.column_stack(diode(p, vt, voltage))) - measured).ravel()

    top = np.argmax(voltage)
    values = {entry[0]: entry[2] for entry in DIODE}
    values["ir"] = max(data[top, 3] - 1e-12 * voltage[top], 1e-20)
    values["irs"] = max(-data[top, 6] - 1e-12 * voltage[top], 1e-20)
    low = pack(DIODE, {entry[0]: entry[3] for entry in DIODE})
    high = pack(DIODE, {entry[0]: entry[4] for entry in DIODE})
    start = np.clip(pack(DIODE, values), low + 1e-9, high - 1e-9)
    result = least_squares(residual, start, bounds=(low, high), method="trf", x_scale="jac", max_nfev=2000,
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    return unpack(DIODE, result.x)


def worst_error(measured, modelled):
    scale = np.max(np.abs(measured), axis=1, keepdims=True)
    keep = (np.abs(measured) >= ERROR_FLOOR) & (np.abs(measured) >= ERROR_SHARE * scale)
    if not keep.any():
        raise Broken("no pin current is large enough to judge the fit")
    return float(np.max(np.abs(modelled[keep] - measured[keep]) / np.abs(measured[keep])))


def fit_errors(sweeps, vt, p, q):
    errors = {}
    for name in TRANSISTOR_SWEEPS:
        data = sweeps[name]
        data = data[within(data, STRING_FORWARD, STRING_REVERSE)]
        modelled = np.column_stack(transistor(p, vt, data[:, 0], data[:, 1], data[:, 2]))
        errors[name] = worst_error(data[:, 3:7], modelled)
    data = sweeps[DIODE_SWEEP]
    data = data[data[:, 0] <= STRING_REVERSE + 1e-9]
    modelled = np.column_stack(diode(q, vt, data[:, 0]))
    errors[DIODE_SWEEP] = worst_error(np.column_stack((data[:, 3], -data[:, 6])), modelled)
    return errors


def equivalents(p, vt):
    """Ebers-Moll a11 to a22 and the betas at a quarter of the rail, where every junction of the string
    sits when the stages share it evenly"""
    share = RAIL / STAGES
    scale = math.expm1(share / vt)
    zero = np.zeros(1)
    ic, ib, ie, ibn = junction_currents(p, vt, zero + share, zero, zero)
    a11, a21 = -ie[0] / scale, ic[0] / scale
    ic, ib, ie, ibn = junction_currents(p, vt, zero, zero + share, zero)
    a12, a22 = ie[0] / scale, -ic[0] / scale
    voltages = [0.2, 0.3, 0.4, 0.5, 0.6]
    return {
        "at_v": share, "a11": a11, "a12": a12, "a21": a21, "a22": a22,
        "beta_forward": float(forward_beta(p, vt, [share])[0]), "beta_inverse": float(inverse_beta(p, vt, [share])[0]),
        "junction_v": voltages, "beta_forward_curve": forward_beta(p, vt, voltages).tolist(),
        "beta_inverse_curve": inverse_beta(p, vt, voltages).tolist(),
    }


# String solution

# The unknowns are n1 to n3 and each emitter node's drop below the rail. The drops enter V_BE directly,
# because a first-stage V_BE of microvolts formed as a difference next to the rail would lose its digits.
class String:
    def __init__(self, mapping, p, q, vt, devices=DEVICES, rail=RAIL, diodes=REVERSE_DIODES):
        if mapping not in MAPPINGS + ("bc_tied",):
            raise Broken("no mapping %s" % mapping)
        self.mapping, self.p, self.q, self.vt = mapping, p, q, vt
        self.devices, self.rail, self.diodes = devices, rail, diodes
        self.size = 3 + EMITTERS[mapping]

    def junctions(self, x):
        """V_BE, V_BC and V_SC of each stage"""
        nodes = np.concatenate(([self.rail], x[:3], [0.0]))
        base, collector = nodes[:-1], nodes[1:]
        if self.mapping == "bc_shared":
            vbe = (base - self.rail) + x[3]
        elif self.mapping in ("bc_stage", "bc_ladder4"):
            vbe = (base - self.rail) + x[3:7]
        elif self.mapping == "bc_ladder":
            # stage 4's emitter is on vss, so its V_BE is n3 itself
            vbe = np.concatenate(((base[:3] - self.rail) + x[3:6], base[3:]))
        else:
            vbe = np.zeros(STAGES)
        return vbe, base - collector, -collector

    def drops(self, x):
        return x[3:3 + EMITTERS[self.mapping]]

    def rungs(self, x, resistance):
        """Current of each ladder resistor, rbias1 from vdd to e1 and rbias(k) from e(k-1) to e(k)"""
        drops = self.drops(x)
        if resistance is None:
            return np.zeros(len(drops))
        return np.diff(np.concatenate(([0.0], drops))) / resistance

    def currents(self, x):
        return junction_currents(self.p, self.vt, *self.junctions(x))

    def terms(self, x, resistance):
        """Each node's current terms, with the largest pin current of a device on that node"""
        ic, ib, ie, ibn = self.currents(x)
        if self.mapping == "bc_tied":
            ib = ib + ie
        m = self.devices
        largest = m * np.max(np.abs(np.vstack((ic, ib, ie))), axis=0)
        rows = [([m * ic[k], m * ib[k + 1]], max(largest[k], largest[k + 1])) for k in range(3)]
        drops = self.drops(x)
        feeds = np.zeros(len(drops)) if resistance is None else drops / resistance
        if self.mapping == "bc_shared":
            rows.append(([m * value for value in ie] + [-feeds[0]], max(np.max(largest), abs(feeds[0]))))
        elif self.mapping == "bc_stage":
            for k in range(STAGES):
                rows.append(([m * ie[k], -feeds[k]], max(largest[k], abs(feeds[k]))))
        elif self.mapping in LADDERS:
            rungs = np.append(self.rungs(x, resistance), 0.0)
            for k in range(len(drops)):
                rows.append(([m * ie[k], -rungs[k], rungs[k + 1]],
                             max(largest[k], abs(rungs[k]), abs(rungs[k + 1]))))
        return rows

    def residual(self, x, resistance):
        return np.array([sum(row) for row, scale in self.terms(x, resistance)])

    def relative(self, x, resistance):
        return max(abs(sum(row)) / max(scale, 1e-300) for row, scale in self.terms(x, resistance))

    def guess(self):
        nodes = [self.rail * (1 - k / STAGES) for k in range(1, STAGES)]
        return np.array(nodes + [0.0] * (self.size - 3))

    def solve(self, x, resistance, label):
        """Newton on the node voltages, each step held to NEWTON_LIMIT volts, with one more step once
        the residual is within its bound"""
        x = np.array(x, dtype=float)
        polished = False
        for _ in range(NEWTON_STEPS):
            if self.relative(x, resistance) < RESIDUAL_BOUND:
                if polished:
                    return x
                polished = True
            else:
                polished = False
            value = self.residual(x, resistance)
            jacobian = np.empty((self.size, self.size))
            for column in range(self.size):
                shifted = x.copy()
                shifted[column] += DIFFERENCE
                jacobian[:, column] = (self.residual(shifted, resistance) - value) / DIFFERENCE
            try:
                change = np.linalg.solve(jacobian, -value)
            except np.linalg.LinAlgError:
                raise Broken("%s: the node equations are singular at %s" % (label, self.where(resistance)))
            largest = np.max(np.abs(change))
            if largest > NEWTON_LIMIT:
                change *= NEWTON_LIMIT / largest
            x = x + change
        raise Broken("%s: no convergence at %s after %d Newton steps (relative residual %.3g)"
                     % (label, self.where(resistance), NEWTON_STEPS, self.relative(x, resistance)))

    @staticmethod
    def where(resistance):
        return "R open" if resistance is None else "R = %.4g ohm" % resistance

    def figures(self, x, resistance):
        vbe, vbc, vsc = self.junctions(x)
        ic, ib, ie, ibn = junction_currents(self.p, self.vt, vbe, vbc, vsc)
        m = self.devices
        into, out = diode(self.q, self.vt, self.rail)
        drops = self.drops(x)
        if self.mapping in LADDERS:
            fed = float(self.rungs(x, resistance)[0])
        else:
            fed = 0.0 if resistance is None else float(np.sum(drops)) / resistance
        anode = m * (ib[0] + ie[0]) if self.mapping == "bc_tied" else m * ib[0]
        leak = float(anode + fed + self.diodes * into)
        returned = -m * ic[-1] - m * ie[-1] if self.mapping == "bc_ladder" else -m * ic[-1]
        back = float(returned - m * np.sum(ibn) + self.diodes * into)
        if abs(leak - back) > 1e-6 * abs(leak):
            raise Broken("the string at %s loses current: %.6g A from vdd, %.6g A back" % (
                self.where(resistance), leak, back))
        substrate = float(-m * np.sum(ibn) + self.diodes * out)
        nodes = np.concatenate((x[:3], self.rail - drops))
        return {"leak": leak, "sub": substrate, "vbe": vbe, "vbc": vbc, "ic": ic, "ib": ib, "ie": ie,
                "drops": drops, "nodes": nodes, "rungs": self.rungs(x, resistance), "into": into}


# The thesis's transistor runs inverse here, so its a11 and a12 are the fitted a22 and a21 and its
# V_BC1 = R I_b is stage 1's V_BE
def equation_20(string, solved, equivalent):
    """The thesis's total (1 + b2 + b2 b3 + b2 b3 b4) I_E1 at the solved stage voltages"""
    vt = string.vt
    vbe, vbc = solved["vbe"], solved["vbc"]
    betas = inverse_beta(string.p, vt, vbc[1:])
    chain = 1 + betas[0] + betas[0] * betas[1] + betas[0] * betas[1] * betas[2]
    emitted = string.devices * (equivalent["a22"] * math.expm1(vbc[0] / vt)
                                - equivalent["a21"] * math.expm1(vbe[0] / vt))
    total = chain * emitted

    # the same chain with every stage's own fitted currents at its solved voltages
    own = solved["ie"][1:] / solved["ib"][1:]
    direct = (1 + own[0] + own[0] * own[1] + own[0] * own[1] * own[2]) * -string.devices * solved["ic"][0]

    # stage 1 counts as saturated with both junctions 3 V_T forward, the others as active with the
    # emitter-base junction reversed
    forward = 3 * vt
    saturated = bool(vbe[0] > forward and vbc[0] > forward)
    active = bool(np.all(vbe[1:] < 0) and np.all(vbc[1:] > forward))
    string_only = solved["leak"] - string.diodes * diode(string.q, vt, string.rail)[0]
    return {"leak": total, "ratio": total / string_only, "chain_ratio": direct / string_only,
            "stage1_vbe_v": float(vbe[0]),
            "bjt1_saturated": saturated, "others_active": active, "holds": saturated and active}


def region(vbe, vbc):
    """The thesis's name for a transistor's region from its own V_BE and V_BC"""
    if vbe > 0:
        return "saturated" if vbc > 0 else "active"
    return "inverse" if vbc > 0 else "off"


# In the thesis's frame V_BE(k) is the stage's npn13G2 V_BC and V_BC(k) its V_BE, and the thesis's
# a11, a12, a21 and a22 are the fitted a22, a21, a12 and a11
def equation_44(string, solved, equivalent, resistance):
    """The thesis's total I_E1 + I_C2 + I_C3 of LLCDS2 from the solved ladder currents"""
    vt = string.vt
    m = string.devices
    thesis_vbe, thesis_vbc = solved["vbc"], solved["vbe"]
    regions = [region(a, b) for a, b in zip(thesis_vbe, thesis_vbc)]

    # take V_BC1 = R I_b and V_BC2 = R (I_b + I_2) from the solved ladder currents
    rungs = solved["rungs"]
    first = 0.0 if resistance is None else resistance * rungs[0]
    second = 0.0 if resistance is None else resistance * (rungs[0] + rungs[1])

    emitter1 = m * (equivalent["a22"] * math.expm1(thesis_vbe[0] / vt) - equivalent["a21"] * math.expm1(first / vt))
    emitter2 = m * (equivalent["a22"] * math.expm1(thesis_vbe[1] / vt) - equivalent["a21"] * math.expm1(second / vt))
    collector2 = m * (equivalent["a12"] * math.expm1(thesis_vbe[1] / vt) - equivalent["a11"] * math.expm1(second / vt))

    # stage 3's base current is stage 2's emitter current, and its beta the fitted inverse beta
    beta3 = float(inverse_beta(string.p, vt, [thesis_vbe[2]])[0])
    collector3 = beta3 * emitter2
    total = emitter1 + collector2 + collector3
    string_only = solved["leak"] - string.diodes * solved["into"]
    return {"leak": total, "ratio": total / string_only, "i_e1": emitter1, "i_c2": collector2, "i_c3": collector3,
            "beta3": beta3, "regions": regions, "thesis_vbe": [float(value) for value in thesis_vbe],
            "thesis_vbc": [float(value) for value in thesis_vbc], "holds": tuple(regions) == ASSUMED}


def sweep(string, label, equivalent):
    """Solve the string from the least R upward, then with R open"""
    x = string.guess()
    curve = []
    worst = 0.0
    comparisons = []
    beyond = []
    ladder = string.mapping in LADDERS
    for resistance in GRID + BEYOND + [None]:
        x = string.solve(x, resistance, label)
        worst = max(worst, string.relative(x, resistance))
        solved = string.figures(x, resistance)
        if resistance in BEYOND:
            beyond.append((resistance, solved["leak"], solved["sub"]))
            continue
        curve.append((resistance, solved["leak"], solved["sub"]))
        if ladder:
            comparisons.append(dict(equation_44(string, solved, equivalent, resistance), nodes=solved["nodes"],
                                    drops=solved["drops"], rungs=solved["rungs"]))
        else:
            comparisons.append(equation_20(string, solved, equivalent))
    return curve[:-1], curve[-1][1:], worst, comparisons, beyond


def decade_points():
    """Grid indices of every decade of R, and R open last"""
    return [index for index, resistance in enumerate(GRID)
            if any(abs(resistance / decade - 1) < 1e-9 for decade in DECADES)] + [len(GRID)]


def spans(flags):
    """R ranges of the grid over which flags are true, each as [least, greatest]"""
    found = []
    previous = False
    for resistance, flag in zip(GRID, flags):
        if flag and previous:
            found[-1][1] = resistance
        elif flag:
            found.append([resistance, resistance])
        previous = flag
    return found


def comparison_44(comparisons):
    """Equation 44 and the stages' regions at every decade and R open"""
    picked = decade_points()
    chosen = [comparisons[index] for index in picked]
    return {
        "r_ohm": [GRID[index] if index < len(GRID) else None for index in picked],
        "regions": [entry["regions"] for entry in chosen],
        "thesis_vbe_v": [entry["thesis_vbe"] for entry in chosen],
        "thesis_vbc_v": [entry["thesis_vbc"] for entry in chosen],
        "holds": [entry["holds"] for entry in chosen],
        "leak_na": [entry["leak"] * 1e9 for entry in chosen],
        "i_e1_na": [entry["i_e1"] * 1e9 for entry in chosen],
        "i_c2_na": [entry["i_c2"] * 1e9 for entry in chosen],
        "i_c3_na": [entry["i_c3"] * 1e9 for entry in chosen],
        "beta3": [entry["beta3"] for entry in chosen],
        "ratio": [entry["ratio"] for entry in chosen],
        "holds_r_ohm": spans([entry["holds"] for entry in comparisons[:-1]]),
        "holds_open": comparisons[-1]["holds"],
    }


def ladder_figures(comparisons, emitters):
    """Node voltages and ladder resistor currents at every decade and R open"""
    picked = decade_points()
    chosen = [comparisons[index] for index in picked]
    names = ["n1", "n2", "n3"] + ["e%d" % (k + 1) for k in range(emitters)]
    return {
        "r_ohm": [GRID[index] if index < len(GRID) else None for index in picked],
        "node_v": {name: [rounded(float(entry["nodes"][k]), 7) for entry in chosen] for k, name in enumerate(names)},
        "drop_v": {name: [rounded(float(entry["drops"][k])) for entry in chosen]
                   for k, name in enumerate(names[3:])},
        "resistor_na": {"rbias%d" % (k + 1): [rounded(float(entry["rungs"][k]) * 1e9) for entry in chosen]
                        for k in range(emitters)},
    }


def comparison(comparisons):
    """Equation 20 at every decade and R open, and the R range over which its assumption holds"""
    picked = decade_points()
    holding = [GRID[index] for index, entry in enumerate(comparisons[:-1]) if entry["holds"]]
    return {
        "r_ohm": [GRID[index] if index < len(GRID) else None for index in picked],
        "leak_na": [comparisons[index]["leak"] * 1e9 for index in picked],
        "ratio": [comparisons[index]["ratio"] for index in picked],
        "chain_ratio": [comparisons[index]["chain_ratio"] for index in picked],
        "stage1_vbe_v": [comparisons[index]["stage1_vbe_v"] for index in picked],
        "bjt1_saturated": [comparisons[index]["bjt1_saturated"] for index in picked],
        "others_active": [comparisons[index]["others_active"] for index in picked],
        "holds_r_ohm": [min(holding), max(holding)] if holding else None,
        "holds_open": comparisons[-1]["holds"],
    }


# Judgement of a curve

def crossing(resistances, leaks, floor, factor):
    """Least R at which the leakage comes within factor of the floor, interpolated in log-log"""
    limit = math.log(factor)
    distance = [abs(math.log(leak / floor)) for leak in leaks]
    for index, value in enumerate(distance):
        if value <= limit:
            if index == 0:
                return resistances[0]
            before = distance[index - 1]
            share = (before - limit) / (before - value)
            low, high = math.log(resistances[index - 1]), math.log(resistances[index])
            return math.exp(low + share * (high - low))
    raise Broken("the leakage never comes within a factor %g of its floor" % factor)


def judge(curve, beyond, opened):
    resistances = [point[0] for point in curve]
    leaks = [point[1] for point in curve]
    least = min(range(1, len(leaks) - 1), key=lambda index: leaks[index])
    inner = (leaks[least] < (1 - INNER_MARGIN) * leaks[0] and leaks[least] < (1 - INNER_MARGIN) * leaks[-1])
    result = {"inner_minimum": bool(inner)}
    if inner:
        # refine the least point with a parabola in log R
        a, b, c = (math.log(resistances[least + offset]) for offset in (-1, 0, 1))
        fa, fb, fc = (leaks[least + offset] for offset in (-1, 0, 1))
        bend = fa - 2 * fb + fc
        shift = 0.5 * (fa - fc) / bend * (c - b) if bend > 0 else 0.0
        optimum = math.exp(b + shift)
        level = BAND_LEVEL * leaks[least]
        low, high = least, least
        while low > 0 and leaks[low - 1] <= level:
            low -= 1
        while high < len(leaks) - 1 and leaks[high + 1] <= level:
            high += 1
        band = [min(resistances[low], optimum / BAND_SPAN), max(resistances[high], optimum * BAND_SPAN)]
        result.update({"optimum_r_ohm": optimum, "least_na": leaks[least] * 1e9, "band": band})
    else:
        # the floor is the leakage with R open, and the onset may lie past the swept range
        floor = opened
        every = curve + beyond
        extended = [point[0] for point in every]
        extended_leaks = [point[1] for point in every]
        onset = crossing(extended, extended_leaks, floor, ONSET_FACTOR)
        result.update({
            "floor_na": leaks[-1] * 1e9,
            "onset_r_ohm": onset,
            "onset_beyond_range": bool(onset > resistances[-1] * (1 + 1e-9)),
            "band": [crossing(extended, extended_leaks, floor, ONSET_BAND[0]),
                     crossing(extended, extended_leaks, floor, ONSET_BAND[1])],
            "falls": bool(leaks[-1] < leaks[0]),
        })
    return result


# Report

def encode(value, depth=0):
    """JSON with one key a line and every list of numbers on one line"""
    if isinstance(value, dict):
        inner = "\n" + " " * (depth + 1)
        items = ["%s: %s" % (json.dumps(key), encode(item, depth + 1)) for key, item in value.items()]
        return "{" + inner + ("," + inner).join(items) + "\n" + " " * depth + "}"
    if isinstance(value, list) and any(isinstance(item, (dict, list)) for item in value):
        inner = "\n" + " " * (depth + 1)
        return "[" + inner + ("," + inner).join(encode(item, depth + 1) for item in value) + "\n" + " " * depth + "]"
    return json.dumps(value, separators=(", ", ": "))


def corner_fit(corner, temperature, sweeps):
    started = time.perf_counter()
    vt = BOLTZMANN_OVER_Q * (temperature + KELVIN)
    p, result = fit_transistor(sweeps, vt)
    q = fit_diode(sweeps[DIODE_SWEEP], vt)
    errors = fit_errors(sweeps, vt, p, q)
    progress("%s: fitted %d parameters to %d residuals in %d evaluations, %.1f s, worst error %.2f%% (%s)" % (
        corner, len(TRANSISTOR), result.fun.size, result.nfev, time.perf_counter() - started,
        100 * max(errors.values()), max(errors, key=errors.get)))
    return {"temperature_c": temperature, "vt": vt, "p": p, "q": q, "errors": errors,
            "equivalents": equivalents(p, vt)}


def main():
    parser = argparse.ArgumentParser(description="Fit the npn13G2 sweeps and predict the LLCDS leakage against R")
    parser.add_argument("--devices", required=True, help="folder of CORNER/NAME.csv device sweeps")
    parser.add_argument("--out", required=True, help="prediction JSON to write")
    args = parser.parse_args()
    began = time.perf_counter()
    try:
        # read every device file before fitting any, so that a broken one stops the run at once
        read = {corner: read_corner(args.devices, corner) for corner in CORNERS}
        fits = {corner: corner_fit(corner, *read[corner]) for corner in CORNERS}

        mappings = {}
        worst = 0.0
        for mapping in MAPPINGS:
            mappings[mapping] = {"corners": {}}
            for corner in CORNERS:
                fit = fits[corner]
                string = String(mapping, fit["p"], fit["q"], fit["vt"])
                label = "%s %s" % (mapping, corner)
                curve, opened, residual, comparisons, beyond = sweep(string, label, fit["equivalents"])
                worst = max(worst, residual)
                entry = {
                    "r_ohm": [point[0] for point in curve],
                    "leak_na": [point[1] * 1e9 for point in curve],
                    "sub_na": [point[2] * 1e9 for point in curve],
                    "open_leak_na": opened[0] * 1e9, "open_sub_na": opened[1] * 1e9,
                }
                entry.update(judge(curve, beyond, opened[0]))
                if not entry["inner_minimum"]:
                    entry["floor_open_na"] = opened[0] * 1e9
                if mapping in LADDERS:
                    entry["equation_44"] = comparison_44(comparisons)
                else:
                    entry["equation_20"] = comparison(comparisons)
                mappings[mapping]["corners"][corner] = rounded(entry)

                # node voltages keep 7 digits, because the drops below the rail are microvolts
                if mapping in LADDERS:
                    mappings[mapping]["corners"][corner]["ladder"] = ladder_figures(comparisons,
                                                                                     EMITTERS[mapping])
                if entry["inner_minimum"]:
                    verdict = "inner minimum at %.4g ohm" % entry["optimum_r_ohm"]
                else:
                    verdict = "no inner minimum, floor %.4g nA, onset %.4g ohm" % (entry["floor_na"],
                                                                                   entry["onset_r_ohm"])
                progress("%s: %.4g nA at 1 kOhm, %.4g nA at 1 GOhm, %.4g nA open, %s" % (
                    label, entry["leak_na"][0], entry["leak_na"][-1], entry["open_leak_na"], verdict))

        # a string of one tied-emitter device a stage, without reverse diodes, for the hand check
        checks = {}
        for corner in CORNERS:
            fit = fits[corner]
            string = String("bc_tied", fit["p"], fit["q"], fit["vt"], devices=1, rail=CHECK_RAIL, diodes=0)
            x = string.solve(string.guess(), None, "bc_tied %s" % corner)
            solved = string.figures(x, None)
            checks[corner] = {"leak_na": rounded(solved["leak"] * 1e9, 8),
                              "stage_v": rounded(solved["vbc"].tolist(), 8)}

        # the ladders with one device a stage and no reverse diodes at one R, for the second solution
        ladders = {}
        for mapping in LADDERS:
            ladders[mapping] = {}
            for corner in CORNERS:
                fit = fits[corner]
                string = String(mapping, fit["p"], fit["q"], fit["vt"], devices=1, diodes=0)
                label = "%s %s check" % (mapping, corner)
                x = string.guess()
                for resistance in [value for value in GRID if value <= CHECK_LADDER_OHM * (1 + 1e-9)]:
                    x = string.solve(x, resistance, label)
                solved = string.figures(x, CHECK_LADDER_OHM)
                names = ["n1", "n2", "n3"] + ["e%d" % (k + 1) for k in range(EMITTERS[mapping])]
                ladders[mapping][corner] = {
                    "leak_na": rounded(solved["leak"] * 1e9, 8),
                    "node_v": {name: rounded(float(value), 10) for name, value in zip(names, solved["nodes"])},
                    "resistor_na": {"rbias%d" % (k + 1): rounded(float(value) * 1e9, 8)
                                    for k, value in enumerate(solved["rungs"])},
                }

        prediction = {
            "generator": "fit/llcds_fit.py",
            "stated_before": "written from the single-device sweeps alone, before any cell sweep is read",
            "devices": os.path.abspath(args.devices),
            "rail_v": RAIL, "stages": STAGES, "devices_per_stage": DEVICES, "reverse_diodes": REVERSE_DIODES,
            "rules": {
                "grid": "r_ohm = 10^(3 + i/16), i = 0 to 96, and R open",
                "leak_na": "every current that vdd delivers: the first stage's anodes, every bias resistor on vdd "
                           "and the reverse diodes",
                "sub_na": "current out of the bn pins of the string's npn13G2 devices and the reverse diodes",
                "inner_minimum": "an interior grid point more than %g%% below both ends of the grid"
                                 % (INNER_MARGIN * 100),
                "floor_na": "leakage at 1 GOhm; floor_open_na with R open",
                "onset_r_ohm": "least R at which the leakage comes within a factor %g of floor_open_na, "
                               "interpolated in log-log, the string solved on to 10 TOhm past the grid"
                               % ONSET_FACTOR,
                "band": BAND_RULE,
                "solver": "Newton on the node voltages from 1 kOhm upward, then R open; each node's current "
                          "sum below %g of the largest pin current of a device on it" % RESIDUAL_BOUND,
                "fit_error": "worst |model - ngspice| / |ngspice| of every pin current above %g A and %g%% of "
                             "the largest at its point, junctions within %g V forward and %g V reverse"
                             % (ERROR_FLOOR, ERROR_SHARE * 100, STRING_FORWARD, STRING_REVERSE),
                "equation_20": "(1 + b2 + b2 b3 + b2 b3 b4) I_E1 at the solved stage voltages, I_E1 = M (a22 "
                               "(e^(V_BC1/V_T) - 1) - a21 (e^(V_BE1/V_T) - 1)) and bk the fitted inverse beta at "
                               "stage k's V_BC; ratio to the solved total without the reverse diodes; chain_ratio "
                               "the same chain with each stage's fitted currents at its solved voltages; it holds "
                               "where stage 1 has both junctions 3 V_T forward and stages 2 to 4 have V_BE < 0 "
                               "and V_BC 3 V_T forward",
                "equation_44": "LLCDS2 (bc_ladder, bc_ladder4) in the thesis's frame, where its transistor is the "
                               "npn13G2 run inverse: V_BE(k) is stage k's anode less its cathode and V_BC(k) its "
                               "anode less its free terminal (e(k), or vss for stage 4 of bc_ladder). regions by "
                               "sign: saturated with both above 0, active with V_BE above 0 and V_BC at or below 0, "
                               "inverse with V_BE at or below 0 and V_BC above 0, else off. holds where stages 1, 2 "
                               "and 4 are saturated and 3 active, as the thesis assumes (its equation 24); "
                               "holds_r_ohm the grid ranges where it does. leak_na is I_E1 + I_C2 + I_C3 (equation "
                               "43) with the fitted Ebers-Moll coefficients, the thesis's a11, a12, a21, a22 being "
                               "the fitted a22, a21, a12, a11: I_E1 by equation 32 at stage 1's solved V_BE and "
                               "V_BC1 = R I_b, I_b the solved current of rbias1; I_C2 by equation 37 and I_E2 by "
                               "equation 36 at stage 2's solved V_BE and V_BC2 = R (I_b + I_2), I_2 the solved "
                               "current of rbias2; I_C3 = beta3 I_E2. Substituted: the solved V_BE(k) stands for "
                               "equation 31's logarithm of I_E(k), and beta3 is the fitted inverse beta at stage 3's "
                               "solved V_BE in place of equation 38's doping form, because the kit's VBIC carries "
                               "no N_B or V_bi. The sum has no term for rbias4 of bc_ladder4, which the thesis's "
                               "circuit lacks. ratio is leak_na over the solved total without the reverse diodes. "
                               "A comparison only",
                "ladder": "node_v the solved n1 to n3 and ladder nodes (V, to 7 digits), drop_v each ladder node's "
                          "drop below the rail, resistor_na each ladder resistor's current from its first node "
                          "to its second (rbias1 vdd to e1, rbias(k) e(k-1) to e(k)), at every decade and R open",
                "ladder_one_device": "each ladder mapping with one device a stage and no reverse diodes at r_ohm, "
                                     "solved from 1 kOhm upward, for a second solution of the node equations",
                "meanings": dict([(entry[0], entry[5]) for entry in TRANSISTOR]
                                 + [("avv", "built-in voltage of the weak avalanche, fixed (V)")]),
                "diode_meanings": {entry[0]: entry[5] for entry in DIODE},
                "parameters": "device parameters to 6 significant digits, curves to 4; thermal voltage "
                              "%.10g V/K times (temperature + %.2f); avv is the avalanche's fixed built-in "
                              "voltage" % (BOLTZMANN_OVER_Q, KELVIN),
            },
            "solver_worst_residual": rounded(worst, 3),
            "corners": {
                corner: {
                    "temperature_c": fit["temperature_c"],
                    "npn13G2": dict(rounded(fit["p"], 6), avv=AVALANCHE_BUILT_IN),
                    "npn13G2v": rounded(fit["q"], 6),
                    "equivalents": rounded(fit["equivalents"]),
                    "fit_error": rounded(fit["errors"], 3),
                } for corner, fit in fits.items()
            },
            "mappings": mappings,
            "checks": {
                "bc_tied_one_device": {"rail_v": CHECK_RAIL, "reverse_diodes": 0, "corners": checks},
                "ladder_one_device": {"rail_v": RAIL, "r_ohm": CHECK_LADDER_OHM, "devices_per_stage": 1,
                                      "reverse_diodes": 0, "mappings": ladders},
            },
        }
        folder = os.path.dirname(os.path.abspath(args.out))
        os.makedirs(folder, exist_ok=True)
        temporary = "%s.%d.tmp" % (args.out, os.getpid())
        with open(temporary, "w", encoding="utf-8") as handle:
            handle.write(encode(prediction) + "\n")
        os.replace(temporary, args.out)
    except Broken as error:
        print("llcds_fit: %s" % error, file=sys.stderr)
        return 1
    progress("wrote %s in %.1f s" % (args.out, time.perf_counter() - began))
    return 0


if __name__ == "__main__":
    sys.exit(main())
