import os
import sys
from dataclasses import dataclass

import numpy as np

from rioquell import linearity, model, operating, production, rf, trim
from rioquell.raw import plot_named
from rioquell.sizing import parse_value
from rioquell.spice import TRIM_SUPPLY, TRIM_TEMP, Run, SimulationError, lna_fixture, set_code

BLOCKS = {
    "match": (("in", "x", "vbp", "bcp"), "{in} {x} {vbp} {bcp} 0 0 vdd vdd 0"),
    "cancel": (("in", "s", "vbp", "bcp"), "{in} {s} {vbp} {bcp} {t0} {t1} {t2} 0 vdd vdd 0"),
    "follower": (("x", "s", "vg", "bn"), "{x} {s} {vg} {bn} vdd 0"),
    "buffer": (("s", "out"), "{s} {out} vdd 0"),
    # the bias lines are nodes of the model too, since their own impedance at 400 MHz moves the gain
    "bias": (("vg", "bn", "vbp", "bcp", "s"), "{vg} {bn} {vbp} {bcp} {s} 0 {kick} {release} {releaseb} vdd 0"),
}
# the port of each block where its own noise is taken as a Norton current
NOISE_PORT = {"match": "x", "cancel": "s", "follower": "s", "buffer": "out"}
MATCHING_PAIR = ("xm1", "xm2")
FEEDBACK = "xrf"
BIAS = ("vbp", "bcp", "vg", "bn")
NODES = ("in", "x", "s", "out") + BIAS

LEVELS_DBM = (-40.0, -35.0, -30.0)
TONES = (model.FUNDAMENTAL, model.FUNDAMENTAL + model.DIFFERENCE)
RAMP = 40e-9
SETTLE = 60e-9
WINDOW = 100e-9
STEP = 10e-12
# a held port of a block carries the LNA's own current there; anything larger means the block left its state
HELD_CURRENT = 20e-6
SUMMING_CURRENT = 50e-6


@dataclass
class Conditions:
    """The supply and temperature that a set of runs is held at, and the prefix of their files."""

    supply: float
    temp: float
    prefix: str


def tones(phasors):
    """Both tones of phasors `phasors` against the simulation's time origin, raised over RAMP so that the
    coupling capacitors and DC blocks have no start to settle from."""
    envelope = f"(time < {RAMP:.3e} ? 0.5 * (1 - cos({np.pi:.12f} * time / {RAMP:.3e})) : 1)"
    terms = [f"{abs(phasor):.6e} * cos({2 * np.pi * frequency:.9e} * time + {np.angle(phasor):.9f})"
             for phasor, frequency in zip(phasors, TONES)]
    return f"{envelope} * ({' + '.join(terms)})"


def pins(code, supply, suffix):
    return "\n".join(f"VT{bit}{suffix} t{bit}{suffix} 0 dc {supply if (code >> bit) & 1 else 0.0}" for bit in range(3))


def operating_points(run, state, at):
    """Node voltages of the whole LNA and its S21 at 400 MHz at every code."""
    body = [lna_fixture(0, at.supply, at.temp), operating.nodeset(state), ".control", "set filetype=binary"]
    for code in trim.CODES:
        body += [set_code(code, at.supply), *operating.op_lines(f"op{code}"),
                 f"ac lin 1 {model.FUNDAMENTAL} {model.FUNDAMENTAL}", f"write {{raw:ac{code}}} v(load) v(port1)",
                 "destroy all"]
    body += [".endc"]
    plots = run.simulate(f"{at.prefix}_lna", "\n".join(body), temp=at.temp)
    operating.check_plots(plots, [f"op{code}" for code in trim.CODES], state, at.supply)
    names = {node: run.view.node(node) for node in NODES}
    voltages, gains, reflections = {}, {}, {}
    for code in trim.CODES:
        found = operating.circuit_voltages(plot_named(plots[f"op{code}"], "operating").vectors)
        missing = [node for node, name in names.items() if name not in found]
        if missing:
            raise SimulationError(f"the operating point at code {code} lacks {missing}")
        voltages[code] = {node: found[name] for node, name in names.items()}
        ac = plot_named(plots[f"ac{code}"], "ac").vectors
        gains[code] = production.transmission(ac)
        reflections[code] = production.reflection(ac)
    return voltages, gains, reflections


def block_lines(block, code, voltages, supply, suffix, excite=None):
    """One block held at the LNA's operating point, each port on its own source, ports and bias private."""
    ports, hookup = BLOCKS[block]
    nodes = {node: f"{node}{suffix}" for node in NODES + ("t0", "t1", "t2", "kick", "release", "releaseb")}
    lines = [f"X{block}{suffix} " + hookup.format(**nodes) + f" {block}"]
    for port in ports:
        magnitude = 1 if excite == port else 0
        lines.append(f"V{port}{suffix} {nodes[port]} 0 dc {voltages[port]:.6f} ac {magnitude}")
    if block == "cancel":
        lines.append(pins(code, supply, suffix))
    return lines


def admittances(run, voltages, at):
    """Each block's short-circuit admittance at each code, from one .ac run for each port, which excites that
    port of every block at once."""
    lines = [f"VDD vdd 0 dc {at.supply}"]
    runs = max(len(ports) for ports, _ in BLOCKS.values())
    alters = {column: [] for column in range(runs)}
    for code in trim.CODES:
        for block, (ports, _) in BLOCKS.items():
            suffix = f"_{block}{code}"
            lines += block_lines(block, code, voltages[code], at.supply, suffix, excite=ports[0])
            for column in range(1, runs):
                for side, port in enumerate(ports):
                    alters[column].append(f"alter @v{port}{suffix}[acmag] = {1 if side == column else 0}")
    points = int(round((model.SUM - model.DIFFERENCE) / model.DIFFERENCE)) + 1
    analysis = f"ac lin {points} {model.DIFFERENCE} {model.SUM}"
    lines += [".control", "set filetype=binary"]
    for column in range(runs):
        lines += [*alters[column], analysis, f"write {{raw:port{column}}} all", "destroy all"]
    lines += [".endc"]
    plots = run.simulate(f"{at.prefix}_blocks", "\n".join(lines), temp=at.temp)

    excited = [plot_named(plots[f"port{column}"], "ac").vectors for column in range(runs)]
    frequency = np.real(np.asarray(excited[0]["frequency"]))
    columns = [int(np.argmin(np.abs(frequency - wanted))) for wanted in model.FREQUENCIES]
    for wanted, column in zip(model.FREQUENCIES, columns):
        if abs(frequency[column] - wanted) > 1e-3 * wanted:
            raise SimulationError(f"the block .ac run has no point at {wanted:g} Hz")
    result = {}
    for code in trim.CODES:
        for block, (ports, _) in BLOCKS.items():
            suffix = f"_{block}{code}"
            # the current into a block's port is the current out of its source's plus node
            into = [[-np.asarray(excited[driven][f"i(v{port}{suffix})"]) for port in ports]
                    for driven in range(len(ports))]
            matrices = {wanted: np.array([[into[driven][row][point] for driven in range(len(ports))]
                                          for row in range(len(ports))])
                        for wanted, point in zip(model.FREQUENCIES, columns)}
            result[code, block] = model.Block(block, ports, matrices)
    return result


def held_currents(run, voltages, at):
    """Refuses blocks whose held ports carry current that the LNA's own nodes do not: a sign that a block
    held at the LNA's voltages sits in another state."""
    lines = [f"VDD vdd 0 dc {at.supply}"]
    for code in trim.CODES:
        for block in BLOCKS:
            lines += block_lines(block, code, voltages[code], at.supply, f"_{block}{code}")
    lines += [".control", "set filetype=binary", "op", "write {raw:op} all", ".endc"]
    vectors = plot_named(run.simulate(f"{at.prefix}_held", "\n".join(lines), temp=at.temp)["op"],
                         "operating").vectors

    def current(port, block, code):
        return -float(np.real(np.asarray(vectors[f"i(v{port}_{block}{code})"])[0]))

    for code in trim.CODES:
        held = [("in", "match"), ("x", "match"), ("in", "cancel"), ("x", "follower"), ("out", "buffer")]
        held += [(port, block) for block, (ports, _) in BLOCKS.items() for port in ports if port in BIAS]
        for port, block in held:
            if abs(current(port, block, code)) > HELD_CURRENT:
                raise SimulationError(f"code {code}: {block} draws {1e6 * current(port, block, code):.1f} uA at {port}, "
                                      "where the LNA's node carries none")
        summing = sum(current("s", block, code) for block in ("cancel", "follower", "buffer", "bias"))
        if abs(summing) > SUMMING_CURRENT:
            raise SimulationError(f"code {code}: the blocks draw {1e6 * summing:.1f} uA at s in all, "
                                  "where the array's and the follower's currents balance in the LNA")


def wiring(run):
    """The extraction's wiring capacitors at the ports of the blocks, those between two ports kept as such and
    the rest taken to AC ground. The schematic has none."""
    names = {run.view.net(node): node for node in NODES}
    capacitors, inside = {}, False
    for line in run.netlist.read_text().splitlines():
        words = line.split(";")[0].lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "lna"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise SimulationError(f"{run.netlist}: capacitor line '{line}' is not C node node value")
            ends = [names.get(net) for net in words[1:3]]
            if ends == [None, None]:
                continue
            key = tuple(sorted(ends, key=lambda end: end is None))
            if key[0] == key[1]:
                continue
            capacitors[key] = capacitors.get(key, 0.0) + parse_value(words[3])
    return capacitors


def network(blocks, code, capacitors):
    return model.Network([blocks[code, block] for block in BLOCKS], capacitors=capacitors)


def noise_currents(run, voltages, at):
    """Every block's noise at 400 MHz as Norton currents at each code, from one .noise run whose output sums
    the current in each block's noise port through a unit transresistance."""
    lines = [f"VDD vdd 0 dc {at.supply}"]
    chain = "0"
    for code in trim.CODES:
        for block in NOISE_PORT:
            suffix = f"_{block}{code}"
            lines += block_lines(block, code, voltages[code], at.supply, suffix,
                                 excite="in" if block == "match" else None)
            lines.append(f"H{suffix} sense{suffix} {chain} V{NOISE_PORT[block]}{suffix} 1")
            chain = f"sense{suffix}"
    lines += [".control", "set sqrnoise", "set filetype=binary",
              f"noise v({chain}) vin_match0 lin 1 {model.FUNDAMENTAL} {model.FUNDAMENTAL} 1",
              "write {raw:noise} all", ".endc"]
    vectors = plot_named(run.simulate(f"{at.prefix}_noise", "\n".join(lines), temp=at.temp)["noise"],
                         "noise").vectors
    rf.check_noise_sum(vectors, rtol=1e-3)

    def density(pattern):
        return float(np.real(np.atleast_1d(rf.device_noise(vectors, [pattern]))[0]))

    currents = {}
    for code in trim.CODES:
        pair = sum(density(f"*xmatch_match{code}.{device}.*") for device in MATCHING_PAIR)
        feedback = density(f"*xmatch_match{code}.{FEEDBACK}.*")
        match = density(f"*xmatch_match{code}.*")
        currents[code] = [
            model.NoiseCurrent("pair", "x", pair),
            model.NoiseCurrent("feedback", "x", feedback, back="in"),
            model.NoiseCurrent("match", "x", match - pair - feedback),
            model.NoiseCurrent("array", "s", density(f"*xcancel_cancel{code}.*")),
            model.NoiseCurrent("follower", "s", density(f"*xfollower_follower{code}.*")),
            model.NoiseCurrent("buffer", "out", density(f"*xbuffer_buffer{code}.*")),
        ]
    return currents


def distortion_deck(code, voltages, blocks, lna, supply):
    """Each block at three levels, driven at its input as the LNA drives it and loaded by its real neighbours."""
    held = voltages[code]
    cancel = blocks[code, "cancel"]
    lines = [f"VDD vdd 0 dc {supply}"]
    lines += [f"V{node} {node} 0 dc {held[node]:.6f}" for node in BIAS]
    lines.append(pins(code, supply, ""))

    def drive(name, node, dc, phasors):
        return [f"BDRIVE{name} {node} 0 v = {dc:.6f} + {tones(phasors)}"]

    def load(out, name):
        return [f"CBLOCK{name} {out} load{name} 1n", f"RLOAD{name} load{name} 0 50", f"CLOAD{name} load{name} 0 200f"]

    for level in LEVELS_DBM:
        linear = lna.nodes_for_source(model.FUNDAMENTAL, model.emf_for_dbm(level))
        name = copy_name(level)

        def tone_at(node):
            return [linear[node], linear[node]]

        # matching stage, in forced, x into the follower
        lines += drive(f"m{name}", f"inm{name}", held["in"], tone_at("in"))
        lines += [f"XMATCHM{name} inm{name} xm{name} vbp bcp 0 0 vdd vdd 0 match",
                  f"XFOLLOWERM{name} xm{name} sm{name} vg bn vdd 0 follower",
                  f"VSM{name} sm{name} 0 dc {held['s']:.6f}"]
        # array, in forced, its current into a held summing node
        lines += drive(f"c{name}", f"inc{name}", held["in"], tone_at("in"))
        lines += [f"XCANCELC{name} inc{name} sc{name} vbp bcp t0 t1 t2 0 vdd vdd 0 cancel",
                  f"VSC{name} sc{name} 0 dc {held['s']:.6f}"]
        # follower, x forced, the array's current on s, with the array and the buffer as its load
        array_current = [-cancel.element(model.FUNDAMENTAL, "s", "in") * value for value in tone_at("in")]
        lines += drive(f"f{name}", f"xf{name}", held["x"], tone_at("x"))
        lines += [f"XFOLLOWERF{name} xf{name} sf{name} vg bn vdd 0 follower",
                  f"BARRAY{name} 0 sf{name} i = {tones(array_current)}",
                  f"VINF{name} inf{name} 0 dc {held['in']:.6f}",
                  f"XCANCELF{name} inf{name} sf{name} vbp bcp t0 t1 t2 0 vdd vdd 0 cancel",
                  f"XBUFFERF{name} sf{name} outf{name} vdd 0 buffer", *load(f"outf{name}", f"f{name}")]
        # buffer, s forced, into its load
        lines += drive(f"b{name}", f"sb{name}", held["s"], tone_at("s"))
        lines += [f"XBUFFERB{name} sb{name} outb{name} vdd 0 buffer", *load(f"outb{name}", f"b{name}")]
    return lines


def copy_name(level):
    return f"{-level:.0f}"


def measured(vectors, name, frequencies):
    time = np.real(np.asarray(vectors["time"]))
    return linearity.tone_phasors(time, np.real(np.asarray(vectors[name])), frequencies, WINDOW)


def stages(run, code, voltages, blocks, lna):
    lines = distortion_deck(code, voltages, blocks, lna, run.vdd)
    saved = []
    for level in LEVELS_DBM:
        name = copy_name(level)
        saved += [f"v(inm{name})", f"v(xm{name})", f"v(inc{name})", f"i(vsc{name})", f"v(xf{name})", f"v(sf{name})",
                  f"v(sb{name})", f"v(outb{name})"]
    stop = SETTLE + WINDOW
    lines += [".control", "set filetype=binary", f"save {' '.join(saved)}",
              f"tran {STEP:.3e} {stop:.3e} {SETTLE - 5e-9:.3e} {STEP:.3e}",
              f"write {{raw:tran}} {' '.join(saved)}", ".endc"]
    vectors = plot_named(run.simulate("model_distortion", "\n".join(lines))["tran"], "transient").vectors

    low = 2 * TONES[0] - TONES[1]
    products = (TONES[1] - TONES[0], TONES[0] + TONES[1], low)
    frequencies = (model.DIFFERENCE, model.SUM, model.INTERMODULATION)
    matrices = {block: blocks[code, block] for block in BLOCKS}
    termination = lna.termination

    def node_admittance(frequency, where):
        match, follower = matrices["match"], matrices["follower"]
        cancel, buffer = matrices["cancel"], matrices["buffer"].at(frequency)
        load = termination.load_admittance(frequency)
        loaded_buffer = buffer[0, 0] - buffer[0, 1] * buffer[1, 0] / (buffer[1, 1] + load)
        return {"x": match.element(frequency, "x", "x") + follower.element(frequency, "x", "x"),
                "s": follower.element(frequency, "s", "s") + cancel.element(frequency, "s", "s") + loaded_buffer,
                "out": buffer[1, 1] + load}[where]

    plans = {
        # name: input vector, output vector, its node or None for a current into a held node, input, output
        "match": ("v(inm{})", "v(xm{})", "x", "in", "x"),
        "cancel": ("v(inc{})", "i(vsc{})", None, "in", "s"),
        "follower": ("v(xf{})", "v(sf{})", "s", "x", "s"),
        "buffer": ("v(sb{})", "v(outb{})", "out", "s", "out"),
    }
    result, slopes = [], {}
    for block, (input_name, output_name, node, input, output) in plans.items():
        inputs, series = [], {"difference": [], "sum": [], "third": []}
        for level in LEVELS_DBM:
            name = copy_name(level)
            inputs.append(measured(vectors, input_name.format(name), [TONES[0]])[0])
            phasors = measured(vectors, output_name.format(name), products)
            for label, phasor, frequency in zip(series, phasors, frequencies):
                # a held node's source takes the block's current in at its plus node
                series[label].append(phasor if node is None else phasor * node_admittance(frequency, node))
        stage, slope = model.fit_stage(block, input, output, inputs, *series.values(),
                                       LEVELS_DBM.index(model.REFERENCE_DBM))
        result.append(stage)
        slopes[block] = slope
    return result, slopes


def characterise(run, at):
    """The LNA's operating points, its S21 from the netlist, and the blocks' admittances and noise at every code."""
    state = operating.held_state(run, trim.MID_CODE, at.supply, at.temp, f"{at.prefix}_state")
    voltages, netlist_gains, reflections = operating_points(run, state, at)
    held_currents(run, voltages, at)
    blocks = admittances(run, voltages, at)
    currents = noise_currents(run, voltages, at)
    capacitors = wiring(run)
    networks = {code: network(blocks, code, capacitors) for code in trim.CODES}
    densities = {code: model.output_noise(lna, model.FUNDAMENTAL,
                                          currents[code] + [model.source_noise(lna, model.FUNDAMENTAL)])
                 for code, lna in networks.items()}
    shares = {code: 100 * parts["pair"] / sum(parts.values()) for code, parts in densities.items()}
    return voltages, netlist_gains, blocks, networks, densities, shares, reflections[trim.MID_CODE]


def main():
    run = Run.from_environment()
    try:
        # the code is chosen at the trim supply and temperature, then held at the corner's own
        trimmed = characterise(run, Conditions(TRIM_SUPPLY, TRIM_TEMP, "model_trim"))
        # at the typical corner the corner's own supply and temperature are the trim's
        if (run.vdd, run.temp) == (TRIM_SUPPLY, TRIM_TEMP):
            at_corner = trimmed
        else:
            at_corner = characterise(run, Conditions(run.vdd, run.temp, "model"))
        voltages, netlist_gains, blocks, networks, figures, shares, _ = at_corner
        trim_shares, trim_networks, reading = trimmed[5], trimmed[3], trimmed[6]
        # the part is judged at the code that the production procedure reads from the netlist's own S11 and S21
        production_code = trim.production_code(reading, trimmed[1][trim.MID_CODE])
    except (operating.FalseOperatingPoint, SimulationError, model.ModelError, ValueError) as error:
        sys.exit(f"model: {error}")

    least = trim.best_code(trim_shares)
    trim_resistance = float(np.real(trim_networks[trim.MID_CODE].input_impedance(model.FUNDAMENTAL)))
    code = production_code
    # a fixed code, for a comparison with the two-tone transient at its mid-code
    if os.environ.get("MODEL_CODE"):
        code = int(os.environ["MODEL_CODE"])
        if code not in trim.CODES:
            sys.exit(f"model: MODEL_CODE={code} is not a code")
        print(f"code_held = {code}")
    lna = networks[code]
    null_units = model.null({trim.units(each): trim_networks[each] for each in trim.CODES}, "x")

    try:
        distortion, slopes = stages(run, code, voltages, blocks, lna)
    except (SimulationError, model.ModelError) as error:
        sys.exit(f"model: {error}")

    gain = 20 * np.log10(abs(lna.s21(model.FUNDAMENTAL)))
    netlist_gain = 20 * np.log10(abs(netlist_gains[code]))
    densities = figures[code]
    total = sum(densities.values())
    tone = lna.nodes_for_source(model.FUNDAMENTAL, 1.0)
    unit = (blocks[7, "cancel"].element(model.FUNDAMENTAL, "s", "in")
            - blocks[0, "cancel"].element(model.FUNDAMENTAL, "s", "in")) / 7

    print(f"code = {least}")
    print(f"code_production = {production_code}")
    print(f"iip3_dbm = {model.iip3_dbm(lna, distortion):.3f}")
    print(f"gain_error_db = {abs(gain - netlist_gain):.3f}")
    print(f"gain_db = {gain:.3f}")
    print(f"gain_netlist_db = {netlist_gain:.3f}")
    print(f"rin_ohm = {np.real(lna.input_impedance(model.FUNDAMENTAL)):.2f}")
    print(f"gain_x = {abs(tone['x'] / tone['in']):.3f}")
    print(f"gain_s = {abs(tone['s'] / tone['in']):.3f}")
    print(f"matching_gm_ms = {1e3 * abs(blocks[code, 'match'].element(model.FUNDAMENTAL, 'x', 'in')):.2f}")
    print(f"array_gm_unit_ms = {1e3 * abs(unit):.3f}")
    print(f"nf_db = {model.noise_figure(densities):.3f}")
    print(f"share_pct = {shares[code]:.3f}")
    for name in ("pair", "feedback", "match", "array", "follower", "buffer", "source"):
        print(f"noise_{name}_pct = {100 * densities[name] / total:.3f}")
    for stage in distortion:
        print(f"iip3_{stage.name}_only_dbm = {model.iip3_dbm(lna, [stage]):.3f}")
        print(f"slope_{stage.name}_third = {slopes[stage.name]['third']:.3f}")
        print(f"slope_{stage.name}_second = {min(slopes[stage.name]['sum'], slopes[stage.name]['difference']):.3f}")
    without_mixing = [model.Stage(stage.name, stage.input, stage.output, 0, 0, stage.third) for stage in distortion]
    print(f"iip3_third_only_dbm = {model.iip3_dbm(lna, without_mixing):.3f}")

    # at the trim supply and temperature, for the production rule
    print(f"null_units = {null_units:.3f}")
    print(f"rin_trim_ohm = {trim_resistance:.2f}")
    print(f"rin_mid_ohm = {trim.input_resistance(reading):.2f}")
    sys.stdout.write(trim.format_shares(trim_shares))


if __name__ == "__main__":
    main()
