"""Model bench: fits model/dorbias.va at the corner and prints its error against the transistor circuit."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_fit as fit
from measure import OUTPUT_VECTORS, OUTPUTS, MeasureError, read_row, read_table, run_ngspice

ROOT = Path(__file__).resolve().parent.parent

# fit points: five temperatures inside the range, so that both ends are checked as extrapolation. They lie
# half-way between the check sweep's 1 C steps, so no check point repeats a fit point.
FIT_TEMPS = (-35.5, 120.5, 39)
FIT_SUPPLIES = (2.97, 3.63)

# check points, none of them used by the fit
CHECK_TEMPS = (-40, 125, 1)
CHECK_SUPPLIES = (2.97, 3.1, 3.3, 3.5, 3.63)
CHECK_CODES = (0, 5, 11, 22, 31)
MID_CODE = 16

# the tapped case: the four sinks on the tap pin
SINK_TAP_BITS = 15
TAPPED_COLUMNS = ["i_tap", "i_isrc0", "i_isrc1"]

# resistor strings as drawn in the core, biased near their loop's drop at 27 C
R_P = {"segments": 12, "w": "1u", "l": "18.25u", "volts": 0.14}
R_C = {"segments": 25, "w": "0.5u", "l": "19.66u", "volts": 0.6}

# the cascode bias of out_mirror is a 2-unit copy of the CTAT loop in the core
VCN_UNITS = 2

# supply current less the sourced outputs, and for the transistors less the bench's sense copies too
SOURCED = "- i_isrc0 - i_isrc1"
TRANSISTOR_SUPPLY = f"-i(vsup) - i(vsense_p) - i(vsense_c) {SOURCED}"
MODEL_SUPPLY = f"-i(vsup) {SOURCED}"

DUT = ("xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap "
       "tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1")
SUPPLY = """vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0
"""
OUTPUT_COLUMNS = " ".join(f"i_{name}" for name in OUTPUTS)
PIN_COLUMNS = " ".join(f"v(trim{bit})" for bit in range(4, -1, -1))


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        except ValueError as error:
            raise MeasureError(f"corner value: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
        # the drawn top comes extracted in the netlist, with the wiring between its leaves
        self.top = [] if re.search(r"^\.subckt dorbias\s", self.netlist.read_text(), re.M | re.I) else \
            [f".include {ROOT / 'cells' / 'dorbias.spice'}"]
        self._spiceinit()

    def _spiceinit(self):
        """The run's .spiceinit, which loads the kit's devices and the compiled model, beside the decks."""
        for parent in self.folder.parents:
            init = parent / "spice" / ".spiceinit"
            if init.is_file():
                break
        else:
            raise MeasureError(f"no spice/.spiceinit above {self.folder}")
        text = init.read_text()
        if "dorbias.osdi" not in text:
            raise MeasureError(f"{init} does not load the compiled model ([spice] osdi)")
        shutil.copy(init, self.folder / ".spiceinit")

    def run(self, name, body, control):
        """Write and run one deck in the run folder, and fail on any ngspice error."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* model bench: {name}\n"
                        f".include {self.header}\n"
                        f".include {self.netlist}\n"
                        f"{body}\n"
                        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                        f"{control}\n.endc\n.end\n")
        run_ngspice(deck)

    def circuit(self, model=None):
        """The whole IP with its pin drivers, loads and sense copies, or the model with the same pins and loads."""
        includes = [ROOT / "benches" / f"{part}.spice" for part in ("pins", "taps", "loads")]
        lines = [f".include {path}" for path in includes] + [SUPPLY]
        if model is None:
            lines += self.top + [f".include {ROOT / 'benches' / 'sense.spice'}", f"{DUT} dorbias"]
        else:
            lines += [model, f"{DUT.replace('xdut', 'ndut')} dorbias_fit"]
        return "\n".join(lines)

    # fit

    def resistors(self):
        """R_P and R_C strings against temperature, each as (r0, r1, r2) about 27 C."""
        lines = []
        for name, r in (("rp", R_P), ("rc", R_C)):
            nodes = [f"{name}_top"] + [f"{name}{k}" for k in range(1, r["segments"])] + ["0"]
            lines += [f"x{name}{k} {a} {b} 0 rppd w={r['w']} l={r['l']}" for k, (a, b) in enumerate(zip(nodes, nodes[1:]))]
            lines.append(f"v{name} {name}_top 0 {r['volts']}")
        start, stop, step = FIT_TEMPS
        control = (f"dc temp {start} {stop} {step}\n"
                   f"let r_p = {R_P['volts']} / -i(vrp)\nlet r_c = {R_C['volts']} / -i(vrc)\n"
                   "wrdata resistors.txt r_p r_c")
        self.run("resistors", "\n".join(lines), control)
        table = read_table(self.folder / "resistors.txt", ["temp-sweep", "r_p", "r_c"])
        temps = table["temp-sweep"]
        return fit.resistor_law(temps, table["r_p"]), fit.resistor_law(temps, table["r_c"])

    def loops(self):
        """Loop currents through the sense copies, at the fit temperatures and both fit supplies."""
        start, stop, step = FIT_TEMPS
        control = []
        for k, supply in enumerate(FIT_SUPPLIES):
            control += [f"alter vsup dc = {supply}",
                        f"dc temp {start} {stop} {step}",
                        "let i_ptat = 5 * i(vsense_p)",
                        "let i_ctat = 5 * i(vsense_c)",
                        OUTPUT_VECTORS,
                        f"let i_supply = {TRANSISTOR_SUPPLY}",
                        f"wrdata loops{k}.txt i_ptat i_ctat i_supply {OUTPUT_COLUMNS}"]
        self.run("loops", self.circuit(), "\n".join(control))

        temps, supplies, ptat, ctat, quiescent = [], [], [], [], []
        for k, supply in enumerate(FIT_SUPPLIES):
            table = read_table(self.folder / f"loops{k}.txt", ["temp-sweep", "i_ptat", "i_ctat", "i_supply"]
                               + [f"i_{name}" for name in OUTPUTS[:4]])
            temps.append(table["temp-sweep"])
            supplies.append(np.full(len(table["temp-sweep"]), supply))
            ptat.append(table["i_ptat"])
            ctat.append(table["i_ctat"])
            quiescent.append(fit.loop_supply_share(table["i_supply"], table["i_ptat"], table["i_ctat"],
                                                   np.mean([table[f"i_{name}"] for name in OUTPUTS[:4]], axis=0)))
        return [np.concatenate(column) for column in (temps, supplies, ptat, ctat)], float(np.mean(np.concatenate(quiescent)))

    def mirror(self, i_sum, i_ctat):
        """out_mirror against a replica of the summing diode fed with a known current, outputs swept."""
        body = f"""vsup vdd 0 {{vdd}}

* known currents, each from a source with a real source impedance, read by a 0 V source
iin vdd in_feed {i_sum:.6e}
rin vdd in_feed 1g
vm_in in_feed vgs 0
icn vdd cn_feed {VCN_UNITS * i_ctat / fit.LOOP_UNITS:.6e}
rcn vdd cn_feed 1g
vm_cn cn_feed vcn 0

* replica of the summing diode at mid-code and its cascode, and of the cascode bias diode
xmrc vgs vcn ds 0 sg13_hv_nmos w=48u l=2u ng=8
xmrd ds vgs 0 0 sg13_hv_nmos w=40.2u l=4u ng=67
xmrn vcn vcn 0 0 sg13_hv_nmos w=0.6u l=8u

* every tap bit clear, the tap pin at half the supply
vtap tap 0 {{vdd/2}}
xout vdd 0 vdd vgs vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd out_mirror

* every sink on one swept node and every source on another, each through its own 0 V source
vsnk snk 0 {{vdd/2}}
vsrc src 0 {{vdd/2}}
vm_isnk0 snk isnk0 0
vm_isnk1 snk isnk1 0
vm_isnk2 snk isnk2 0
vm_isnk3 snk isnk3 0
vm_isrc0 isrc0 src 0
vm_isrc1 isrc1 src 0"""
        sinks = " ".join(f"i({f'vm_{name}'})" for name in OUTPUTS[:4])
        sources = " ".join(f"i({f'vm_{name}'})" for name in OUTPUTS[4:])
        control = (f"dc vsnk 0 {self.vdd} 0.01\nlet i_in = i(vm_in)\nwrdata sinks.txt i_in {sinks}\n"
                   f"dc vsrc 0 {self.vdd} 0.01\nlet i_in = i(vm_in)\nlet v_src = {self.vdd} - v(src)\n"
                   f"wrdata sources.txt i_in v_src {sources}")
        self.run("mirror", body, control)

        knees = {}
        for side, names in (("sinks", OUTPUTS[:4]), ("sources", OUTPUTS[4:])):
            columns = [f"i(vm_{name})" for name in names]
            scale = "v_src" if side == "sources" else "v-sweep"
            table = read_table(self.folder / f"{side}.txt", [scale, "i_in"] + columns)

            # a source's own voltage is the supply less its terminal, so its sweep runs backwards
            order = slice(None, None, -1) if side == "sources" else slice(None)
            voltage = table[scale][order]
            fits = [fit.fit_knee(voltage, table[column][order] / table["i_in"][order], self.vdd) for column in columns]
            knees[side] = tuple(float(np.mean(values)) for values in zip(*fits))
        return knees

    # check

    def sweeps(self, name, body, supply_current):
        """Each output and the supply current over the check temperatures at every check point, as name_N.txt."""
        start, stop, step = CHECK_TEMPS
        control = []
        for k, (code, supply) in enumerate(check_points()):
            control += [f"alterparam code = {code}", "reset", f"alter vsup dc = {supply}",
                        f"dc temp {start} {stop} {step}", OUTPUT_VECTORS, "let supply = v(vdd_src)",
                        f"let i_supply = {supply_current}",
                        f"wrdata {name}_{k}.txt {OUTPUT_COLUMNS} i_supply supply {PIN_COLUMNS}"]
        self.run(name, body, "\n".join(control))
        tables = []
        for k, (code, supply) in enumerate(check_points()):
            path = self.folder / f"{name}_{k}.txt"
            table = read_table(path, ["temp-sweep", "supply", "i_supply"] + [f"i_{out}" for out in OUTPUTS]
                               + PIN_COLUMNS.split())
            if not np.allclose(table["temp-sweep"], np.arange(start, stop + step, step)):
                raise MeasureError(f"{path} does not run from {start} to {stop} C in {step} C steps")

            # a failed alter or alterparam leaves the last point's supply or code silently in place
            fit.check_point(table["supply"], [table[pin] for pin in PIN_COLUMNS.split()], code, supply, path)
            tables.append(table)
        return tables


    def tapped(self, name, body):
        """The tap current and the sources with the four sinks tapped, the tap pin held at 1.65 V by the tester."""
        control = (f"alterparam tapbits = {SINK_TAP_BITS}\nreset\nop\n{OUTPUT_VECTORS}\nlet i_tap = -i(vtap)\n"
                   f"wrdata {name}_tapped.txt i_tap i_isrc0 i_isrc1 i_isnk0")
        self.run(f"{name}_tapped", body, control)
        return read_row(self.folder / f"{name}_tapped.txt", TAPPED_COLUMNS)


def check_points():
    """(code, supply) pairs of the check: mid-code at each check supply, then each check code at 3.3 V."""
    return [(MID_CODE, supply) for supply in CHECK_SUPPLIES] + [(code, 3.3) for code in CHECK_CODES]


def model_card(p):
    names = ("ip0", "mu1", "mu2", "mu3", "rp1", "rp2", "kvp", "vc0", "vc1", "vc2", "vc3", "rc0", "rc1", "rc2", "kvc",
             "vk_snk", "g_snk", "vk_src", "g_src", "kq")
    return ".model dorbias_fit dorbias\n" + "\n".join(f"+ {name}={p[name]:.8e}" for name in names)


def main():
    bench = Bench()

    # resistors and loops
    r_p, r_c = bench.resistors()
    (temps, supplies, ptat, ctat), kq = bench.loops()
    p = {"rp1": r_p[1], "rp2": r_p[2], "rc0": r_c[0], "rc1": r_c[1], "rc2": r_c[2], "kq": kq}
    p.update(fit.fit_ptat(temps, supplies, ptat, r_p))
    p.update(fit.fit_ctat(temps, supplies, ctat, r_c))

    # fit residual at the fit points
    model_ptat = fit.ptat_current(p, temps, supplies, r_p)
    model_ctat = fit.ctat_current(p, temps, supplies, r_c)
    residual = max(fit.error_pct(ptat, model_ptat), fit.error_pct(ctat, model_ctat))

    # out_mirror, fed with the sum that the fit gives at the corner
    i_ptat = float(fit.ptat_current(p, bench.temp, bench.vdd, r_p))
    i_ctat = float(fit.ctat_current(p, bench.temp, bench.vdd, r_c))
    knees = bench.mirror(float(fit.output_current(i_ptat, i_ctat)), i_ctat)
    p["vk_snk"], p["g_snk"] = knees["sinks"]
    p["vk_src"], p["g_src"] = knees["sources"]
    card = model_card(p)
    (bench.folder / "model.spice").write_text(card + "\n")

    # the transistor circuit and the model at the check points
    transistor = bench.sweeps("transistor", bench.circuit(), TRANSISTOR_SUPPLY)
    model = bench.sweeps("model", bench.circuit(card), MODEL_SUPPLY)

    errors = {}
    for out in OUTPUTS:
        column = f"i_{out}"
        errors[out] = max(fit.error_pct(t[column], m[column]) for t, m in zip(transistor, model))
    worst, _ = fit.worst_output(errors)
    print(f"model: worst output {worst}", file=sys.stderr)

    supply_error = max(fit.error_pct(t["i_supply"], m["i_supply"]) for t, m in zip(transistor, model))

    lines = [f"fit_residual_pct = {residual:.6g}", f"supply_error_pct = {supply_error:.6g}"]
    lines += [f"error_pct = {errors[out]:.6g}" for out in OUTPUTS]

    # one tapped case
    transistor = bench.tapped("transistor", bench.circuit())
    model = bench.tapped("model", bench.circuit(card))
    if not transistor["i_tap"] > 30e-6:
        raise MeasureError(f"the four tapped sinks give {transistor['i_tap']:.4g} A at the tap pin")
    lines += [f"tap_error_pct = {fit.error_pct([transistor[name]], [model[name]]):.6g}" for name in TAPPED_COLUMNS]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"model: {error}")
