import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.budget import (BudgetError, divider_term_mv, line_term_mv, linear_sum,  # noqa: E402
                            load_term_mv, mismatch_header, offset_term_mv, ratio_sigma_pct,
                            read_values, require_regulated, require_servo, require_spread,
                            require_within, root_sum_square, sample_names, samples, sections,
                            sigma, systematic_mv)
from armfast.bench import environment, ngspice, write_spiceinit  # noqa: E402
from armfast.report import emit  # noqa: E402

# One operating point of 40 copies takes about a minute and gives sigma to about 11 % (one sigma).
COPIES = 40
SEED = 12
VOUT_NOMINAL = 1.8
LIGHT, HEAVY = 0.5e-3, 5e-3
LINE_VIN = (2.5, 3.0)

# The servo is clamped to 0.2 V about VREF because an unbounded gain of 1e8 V/A
# throws FB far off during gmin stepping and the operating point never converges.
SERVO_GAIN = 1e8
SERVO_CLAMP = 0.2
SERVO_WINDOW = 0.05
SERVO_CURRENT = 1e-9

REGULATOR = """* budget: regulator at the line and load points
.include {header}
.include {netlist}
.include {root}/netlist/ldo_dual.sp
.param en0={{vlogic}} ten=1u
.include {root}/benches/fixture.inc
.include {root}/benches/select.inc
Vin vin 0 {{vdd}}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {light}
* VOUT2's load follows XDUT, so it does not reorder the core's mismatch draws
.include {root}/benches/fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m
.control
set numdgt=12
{points}
.endc
.end
"""

POINT = """alter vin dc = {vin}
alter ibank dc = {load}
op
let vout_{index} = v(vout)
let n1_{index} = v(xdut.xreg.xcore.n1)
let fb_{index} = v(xdut.xreg.fb)
let vref_{index} = v(vref)
let vrefs_{index} = v(xdut.xreg.xcore.{vrefs}) - v(vref)
print vout_{index} n1_{index} fb_{index} vref_{index} vrefs_{index}"""

# The amplifier, its bias and the divider are schematic copies in one deck, so that each
# copy draws its own mismatch; the renumbered devices of the extracted core cannot be copied.
# Their operating point takes thousands of gmin-stepping iterations, and KLU cut the deck's
# run time by a third against Sparse, with the same solution.
BLOCKS = """* budget: amplifier offset and divider ratio over mismatch
.include {header}
.include {root}/netlist/ldo_bias.sp
.include {root}/netlist/ldo_error_amp.sp
.include {root}/netlist/ldo_divider.sp
{copies}
.option klu
.control
set numdgt=12
op
{prints}
.endc
.end
"""

COPY = """
* COPY {k}
Vin{k} vin{k} 0 {{vdd}}
Ven{k} en{k} 0 {{vlogic}}
Vref{k} vref{k} 0 {{vref}}
Vsense{k} vsense{k} 0 {vout}
Vn1{k} n1{k} 0 {n1!r}
XBIAS{k} vin{k} 0 en{k} 0 ena{k} enb{k} ena2_{k} enb2_{k} vbp{k} vbn{k} ldo_bias
XEA{k} vin{k} 0 vbn{k} vbpl{k} ena{k} enb{k} vref{k} fb{k} vsense{k} n1{k} ldo_error_amp
Bservo{k} fb{k} 0 V = v(vref{k}) + {clamp}*tanh(-{gain}*i(Vn1{k})/{clamp})
Vdiv{k} vdiv{k} 0 {vout}
XDIV{k} vdiv{k} dfb{k} {taps} 0 ldo_divider"""

COPY_PRINTS = """let offset_{k} = v(fb{k}) - v(vref{k})
let current_{k} = i(Vn1{k})
let tail_{k} = abs(@n.xea{k}.xmt.nsg13_hv_pmos[ids])
let ready_{k} = v(vin{k}) - v(xea{k}.rdya)
let vrefs_{k} = v(xea{k}.vrefs) - v(vref{k})
let ratio_{k} = v(dfb{k}) / v(vdiv{k})
print offset_{k} current_{k} tail_{k} ready_{k} vrefs_{k} ratio_{k}"""

QUANTITIES = ("offset", "current", "tail", "ready", "vrefs", "ratio")



def spice(run, name, deck):
    """Run one deck in the run folder and return its output; any ngspice failure ends the bench."""
    stdout, stderr = ngspice("budget", run, name, deck)
    output = stdout + stderr
    for marker in ("operating point could not be simulated", "Transient op started", "Error:"):
        if marker in output:
            raise SystemExit(f"budget: ngspice reported '{marker}' on {name}; see {name}.log")
    return output


def vrefs_net(netlist):
    """The soft-start node keeps its path name in the schematic and is flattened in the extraction."""
    text = netlist.read_text().lower()
    return "xea_vrefs" if "xea_vrefs" in text.split() else "xea.vrefs"


def regulator_points(vdd):
    points = [(vdd, LIGHT), (vdd, HEAVY)]
    for load in (LIGHT, HEAVY):
        for vin in LINE_VIN:
            if (vin, load) not in points:
                points.append((vin, load))
    return points


def regulator(run, header, netlist, vdd):
    points = regulator_points(vdd)
    net = vrefs_net(netlist)
    text = "\n".join(POINT.format(vin=vin, load=load, index=index, vrefs=net)
                     for index, (vin, load) in enumerate(points))
    output = spice(run, "regulator", REGULATOR.format(header=header, netlist=netlist, root=ROOT,
                                                      light=LIGHT, points=text))
    names = [f"{quantity}_{index}" for index in range(len(points))
             for quantity in ("vout", "n1", "fb", "vref", "vrefs")]
    values = read_values(output, names)

    vout = {}
    for index, (vin, load) in enumerate(points):
        where = f"VIN {vin:g} V, {load * 1e3:g} mA"
        require_regulated(values[f"vout_{index}"], where)
        require_within([values[f"vrefs_{index}"]], -1e-3, 1e-3, f"soft-start node against VREF at {where}")
        vout[(vin, load)] = values[f"vout_{index}"]
    return vout, {name: values[f"{name}_0"] for name in ("n1", "fb", "vref")}


def divider_taps(k):
    """The sixteen taps of copy k; the tap of code 8, which the locked rows use, is dfb{k}."""
    return " ".join(f"dfb{k}" if code == 8 else f"d{k}t{code}" for code in range(16))


def blocks(run, header, n1):
    copies = "\n".join(COPY.format(k=k, vout=VOUT_NOMINAL, n1=n1, clamp=SERVO_CLAMP, gain=SERVO_GAIN,
                                    taps=divider_taps(k)) for k in range(COPIES))
    prints = "\n".join(COPY_PRINTS.format(k=k) for k in range(COPIES))
    output = spice(run, "blocks", BLOCKS.format(header=header, root=ROOT, copies=copies, prints=prints))
    values = read_values(output, [name for quantity in QUANTITIES
                                  for name in sample_names(quantity, COPIES)])
    return {quantity: samples(values, quantity, COPIES) for quantity in QUANTITIES}


def main():
    run = Path(environment("budget", "SIGNOFF_DIR"))
    header = Path(environment("budget", "SIGNOFF_HEADER"))
    netlist = Path(environment("budget", "SIGNOFF_NETLIST"))
    vdd = float(environment("budget", "SIGNOFF_VDD"))

    write_spiceinit(run)

    try:
        mismatch = mismatch_header(header.read_text(), lambda path: sections(Path(path).read_text()), SEED)
        (run / "mismatch.spice").write_text(mismatch)

        # REGULATOR
        vout, typical = regulator(run, header, netlist, vdd)
        require_within([typical["n1"]], 0.3, vdd - 0.3, "N1 at the operating point")

        # BLOCKS UNDER MISMATCH
        block = blocks(run, run / "mismatch.spice", typical["n1"])
        require_servo(block["offset"], block["current"], SERVO_WINDOW, SERVO_CURRENT)
        require_within(block["tail"], 0.5e-6, 20e-6, "input pair tail current")
        require_within(block["ready"], -0.05, 0.05, "ready level below VIN")
        require_within(block["vrefs"], -1e-3, 1e-3, "soft-start node against VREF")
        require_spread(block["offset"], 1e-6, "amplifier offsets")
        require_spread(block["ratio"], 1e-7, "divider ratios")

        # TERMS
        beta = float(block["ratio"].mean())
        offset_sigma = sigma(block["offset"])
        offset_mv = offset_term_mv(offset_sigma, beta)
        divider_mv = divider_term_mv(block["ratio"], VOUT_NOMINAL)
        line_mv = line_term_mv([(vout[(LINE_VIN[0], load)], vout[(LINE_VIN[1], load)])
                                for load in (LIGHT, HEAVY)])
        load_mv = load_term_mv(vout[(vdd, LIGHT)], vout[(vdd, HEAVY)])
        systematic = systematic_mv(vout[(vdd, LIGHT)], typical["vref"], typical["fb"] / vout[(vdd, LIGHT)])
        terms = (offset_mv, divider_mv, line_mv, load_mv)

        emit("offset_sigma_mv", offset_sigma * 1e3)
        emit("offset_mv", offset_mv)
        emit("divider_sigma_pct", ratio_sigma_pct(block["ratio"]))
        emit("divider_mv", divider_mv)
        emit("line_mv", line_mv)
        emit("load_mv", load_mv)
        emit("systematic_mv", systematic)
        emit("total_mv", linear_sum(terms))
        emit("rss_mv", root_sum_square(terms))
        emit("samples", COPIES)
    except (OSError, BudgetError, ValueError) as error:
        raise SystemExit(f"budget: {error}")


if __name__ == "__main__":
    main()
