"""Real-number model of the channel against the transistors."""

import os
import pathlib
import re
import resource
import subprocess
import sys

from measure.drift import compose, parse_values, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
SOURCES = [ROOT / "model" / "enkor_model_bench.sv", ROOT / "model" / "enkor_channel.sv", ROOT / "rtl" / "enkor_cal.sv"]

LINES = ["t6", "t5", "t4", "t3", "t2", "t1", "t0", "b3", "b2", "b1", "b0"]
DAC_NAMES = ["i_zero"] + [f"i_line{k}" for k in range(11)] + ["i_half", "i_code63", "i_code64", "i_code127", "g_dac_rel", "c_dac"]
INTEGRATOR_NAMES = ["v_os_ota", "v_reset_step", "c_f", "c_f_low", "v_int_min", "v_int_max"]
WHOLE_CODES = (63, 64, 127)

# Column seen by the summing node, besides the array's own capacitance: the
# bench pixel's 20 pF and the wire
C_COLUMN = 20.15e-12

# Logic edges reach the lines 3 ns after the clock in the co-simulated bench
# (1 ns input bridge, 2 ns d_cosim delay), and rise in 5 ns through 1 kOhm.
LOGIC_DELAY_NS = 3.0
EDGE_NS = 5.0

# Each strobe edge starts from a breakpoint 50 ns ahead of it. Reached with a
# time step near 1 us, Newton failed on the comparator's kickback with INT at
# its rail (fast_hot, 0.2 uA), where the co-simulated bench's clock edges keep
# the step short.
STROBE_LEAD_NS = 50.0

SWEEP = (0.2e-6, 1.2e-6, 1e-9)

# Low-gain line at a held code near the middle pedestal, with a 200 nA signal
# that ramps INT by about 0.7 V over the read window. Times in ns.
LOW_GAIN_LINE = {"code": 64, "half": 1, "gain_low": 1, "iped": 0.635e-6, "isig": 200e-9,
                 "release": 30000.0, "read_a": 10000.0, "read_b": 180000.0}

PORTS = ["COL", "OUT", "VREF", "IBIAS", "RST", "CMP_CLK", "CMP", "T6", "T5", "T4", "T3", "T2", "T1", "T0",
         "B3", "B2", "B1", "B0", "H", "G", "BIAS_SETTLE", "VDDA", "VDDD", "VSSA"]


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def run_spice(text, folder, name):
    """Run one deck in ngspice with the drift bench's runner and log the CPU time so far."""
    output = run(text, folder, name, "model")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{name} done, {used.ru_utime + used.ru_stime:.1f} CPU-s of simulation so far")
    return output


def dac_current(table, lines_on, half=False):
    """DAC current of a set of lines by superposition on the code-0 current."""
    total = table["i_zero"]
    for line in lines_on:
        total += table[f"i_line{LINES.index(line)}"] - table["i_zero"]
    if half:
        total += table["i_half"] - table["i_zero"]
    return total


def code_lines(code):
    """Lines that a code turns on: thermometer over the three MSBs, binary below."""
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} is outside 0 to 127")
    on = [f"t{k}" for k in range(7) if (code >> 4) > k]
    on += [f"b{k}" for k in range(4) if (code >> k) & 1]
    return on


def superposition_error(table):
    """Largest difference between whole codes and their superposition."""
    return max(abs(dac_current(table, code_lines(code)) - table[f"i_code{code}"]) for code in WHOLE_CODES)


def transfer_errors(currents):
    """End-point LSB, DNL of codes 1 to 127 and INL of codes 0 to 127, in LSB, of a 128-code transfer."""
    if len(currents) != 128:
        raise ValueError(f"the code sweep gave {len(currents)} codes, not 128")
    lsb = (currents[127] - currents[0]) / 127
    if not lsb > 0:
        raise ValueError("the code sweep does not rise")
    dnl = [(currents[k] - currents[k - 1]) / lsb - 1 for k in range(1, 128)]
    inl = [(currents[k] - currents[0]) / lsb - k for k in range(128)]
    return lsb, dnl, inl


def linearity(currents):
    """Worst DNL and INL in LSB of a 128-code transfer, on its end-point LSB."""
    lsb, dnl, inl = transfer_errors(currents)
    return max(dnl, key=abs), max(inl, key=abs), lsb


def amps(word):
    """Return a pedestal written as signoff names it, such as 0.635u, in A."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([munp]?)", word.lower())
    if not match:
        raise ValueError(f"cannot read the pedestal {word}")
    return float(match.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "": 1.0}[match.group(2)]


def set_pedestal(deck, pedestal):
    """Return the replay deck with its one .param iped line set to the pedestal.

    A deck that sets iped on no .param line, on two, or in another spelling is
    refused, because a substitution that found nothing would replay every
    pedestal at the deck's own value."""
    # Check the pedestal word
    amps(pedestal)

    # Find every .param line that sets iped
    lines = deck.splitlines(keepends=True)
    found = [k for k, line in enumerate(lines) if re.match(r"(?i)\s*\.param\b.*\biped\b", line)]
    if len(found) != 1:
        raise ValueError(f"the replay deck sets iped on {len(found)} .param lines, not on one")

    # Refuse any spelling but .param iped=VALUE
    line = lines[found[0]]
    body = line.rstrip("\r\n")
    if not re.fullmatch(r"\.param iped=\S+", body):
        raise ValueError(f"the replay deck sets its pedestal as '{body.strip()}', not as .param iped=VALUE")
    lines[found[0]] = f".param iped={pedestal}" + line[len(body):]
    return "".join(lines)


def parse_trace(text):
    """Read the model bench's edges, strobes and final line."""
    edges, strobes, final = [], [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "edge" and len(fields) == 4:
            edges.append((float(fields[1]), fields[2], int(fields[3])))
        elif fields[0] == "strobe" and len(fields) == 7:
            strobes.append({"time": float(fields[2]), "code": int(fields[3]), "net": float(fields[4]),
                            "int": float(fields[5]), "cmp": int(fields[6])})
        elif fields[0] == "final" and len(fields) == 6:
            if final is not None:
                raise ValueError("the model printed two final lines")
            final = {"time": float(fields[1]), "code": int(fields[2]), "net": float(fields[3]),
                     "done": int(fields[4]), "range": int(fields[5])}
    if len(strobes) != 7:
        raise ValueError(f"the model's search made {len(strobes)} strobes, not 7")
    if final is None or final["done"] != 1:
        raise ValueError("the model's search did not finish")
    return edges, strobes, final


def bit_edges(edges):
    """Split the model's bus edges into one edge list for each line that reaches the channel."""
    widths = {"rst": 1, "cmp_clk": 1, "h": 1, "t": 7, "b": 4}
    lines = {}
    for name, width in widths.items():
        for bit in range(width):
            lines[name if width == 1 else f"{name}{bit}"] = []
    for time, name, value in edges:
        if name not in widths:
            raise ValueError(f"unknown signal {name} in the model's trace")
        for bit in range(widths[name]):
            line = name if widths[name] == 1 else f"{name}{bit}"
            lines[line].append((time, (value >> bit) & 1))
    return lines


def line_sources(edges):
    """PWL sources at VDDD through 1 kOhm that repeat the logic's edges; every line starts low."""
    text = []
    for line, changes in bit_edges(edges).items():
        points = ["0 0"]
        level = 0
        for time, value in changes:
            if value == level:
                continue
            start = time + LOGIC_DELAY_NS
            if line == "cmp_clk" and value == 1:
                points.append(f"{start - STROBE_LEAD_NS:.3f}n {{{level}*vddd}}")
            points.append(f"{start:.3f}n {{{level}*vddd}} {start + EDGE_NS:.3f}n {{{value}*vddd}}")
            level = value
        text.append(f"V{line}_logic {line}_logic 0 PWL({' '.join(points)})")
        text.append(f"R{line}_logic {line}_logic {line} 1k")
    return "\n".join(text) + "\n"


COLUMN_PORTS = ["COL", "OUT", "VREF", "IFEED", "IBOTA", "IBBUF", "RST", "CMP_CLK", "CMP", "T6", "T5", "T4", "T3",
                "T2", "T1", "T0", "B3", "B2", "B1", "B0", "H", "G", "VDDA", "VDDD", "VSSA"]


def subckt_body(text, name, expected):
    """Return the element lines of one subcircuit, checking its ports."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ms)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"no {name} subcircuit")
    ports = match.group(1).split()
    if ports != expected:
        raise ValueError(f"{name}'s ports changed: {' '.join(ports)}")
    return [line.split() for line in match.group(2).splitlines() if line.split() and not line.startswith("*")]


def rename(fields, nets):
    """Put an element's nodes on the given nets, inner nets prefixed."""
    kind = fields[0][0].upper()
    if kind == "X":
        last = max(k for k, field in enumerate(fields) if "=" not in field)
        nodes = range(1, last)
    elif kind in "CRL":
        nodes = range(1, 3)
    else:
        raise ValueError(f"unexpected element in the channel: {fields[0]}")
    fields = list(fields)
    for k in nodes:
        fields[k] = nets.get(fields[k], f"core_{fields[k].lower()}")
    return fields


def open_core(core_text, column_text):
    """Return enkor_core and its column opened to the top level, ports on the bench's nets and inner nets prefixed."""
    nets = {port: port.lower() for port in PORTS}
    out = []
    for fields in subckt_body(core_text, "enkor_core", PORTS):
        fields = rename(fields, nets)
        if fields[-1].lower() != "enkor_column":
            out.append(" ".join(fields))
            continue
        inner = dict(zip(COLUMN_PORTS, fields[1:-1]))
        if len(inner) != len(COLUMN_PORTS) or len(fields) != len(COLUMN_PORTS) + 2:
            raise ValueError("enkor_column's instance does not match its ports")
        out += [" ".join(rename(element, inner)) for element in subckt_body(column_text, "enkor_column", COLUMN_PORTS)]
    return "\n".join(out) + "\n"


def transistor_net(transistor, c_dac, point):
    """Net current on transistors in nA: the pixel's source less the DAC's sink.

    The pin current also charges the array's own capacitance while the column
    moves (2 nA at 19 mV/us in an early trial), which the model counts with
    the column, so that share is taken off the sink."""
    return transistor[f"pixel_less_pin_na_{point}"] + c_dac * transistor[f"col_slope_{point}"] * 1e9


def agreement(strobes, final, transistor, c_dac):
    """Worst difference of the net current, model against transistors, in nA."""
    model = [strobe["net"] * 1e9 for strobe in strobes] + [final["net"] * 1e9]
    measured = [transistor_net(transistor, c_dac, point) for point in range(1, 9)]
    for point, (a, b) in enumerate(zip(model, measured), 1):
        log(f"point {point}: model {a:.4f} nA, transistors {b:.4f} nA")
    return max(abs(a - b) for a, b in zip(model, measured)), list(zip(model, measured))


def held_line_model(binary, parameters, line):
    """Run one line at a held code on the model and return INT at the two read times."""
    arguments = ["+mode=line", f"+code={line['code']}", f"+half={line['half']}", f"+gain_low={line['gain_low']}",
                 f"+iped={line['iped']:e}", f"+isig={line['isig']:e}", f"+release={line['release']}",
                 f"+read_a={line['read_a']}", f"+read_b={line['read_b']}"]
    rows = [text.split() for text in run_model(binary, parameters, *arguments).splitlines() if text.startswith("held ")]
    if len(rows) != 2:
        raise RuntimeError(f"the model's held line gave {len(rows)} reads, not 2")
    return [float(fields[2]) for fields in rows]


def held_line_deck(line):
    """Parameters that set the transistor deck of the held line, times in seconds."""
    return (f".param code = {line['code']}\n.param half = {line['half']}\n.param gain_low = {line['gain_low']}\n"
            f".param iped = {line['iped']:e}\n.param isig = {line['isig']:e}\n"
            f".param t_release = {line['release'] * 1e-9:e}\n.param t_read_a = {line['read_a'] * 1e-9:e}\n"
            f".param t_read_b = {line['read_b'] * 1e-9:e}\n")


def ramp_current(int_a, int_b, line, capacitance):
    """Net current that an INT ramp shows through a feedback capacitance, in nA."""
    return -(int_b - int_a) / ((line["read_b"] - line["read_a"]) * 1e-9) * capacitance * 1e9


def build_model(folder, sources=SOURCES, top="enkor_model_bench", name="enkor_model.vvp"):
    """Compile a model bench, its top module named, with the model and the logic."""
    binary = folder / name
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(source) for source in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()}")
    return binary


def run_model(binary, parameters, *arguments):
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", *arguments],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(f"the model failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def block_parameters(folder, header, netlist):
    """Simulate the blocks at this corner and return the model's parameters."""
    dac = parse_values(run_spice(compose(BENCH / "model_dac.sp", header, netlist), folder, "dac"), DAC_NAMES)
    integrator = parse_values(run_spice(compose(BENCH / "model_integrator.sp", header, netlist), folder, "integrator"),
                              INTEGRATOR_NAMES)
    comparator = parse_values(run_spice(compose(BENCH / "comparator_offset.sp", header, netlist), folder, "comparator"),
                              ["offset_mv"])
    parameters = {name: dac[name] for name in ["i_zero", "i_half", "g_dac_rel"] + [f"i_line{k}" for k in range(11)]}
    parameters.update(integrator)
    parameters["v_os_cmp"] = comparator["offset_mv"] / 1000
    parameters["c_column"] = C_COLUMN + dac["c_dac"]
    return parameters, dac


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    pedestal = os.environ.get("SIGNOFF_IPED")

    # Take the model's parameters from this corner's block runs
    parameters, dac = block_parameters(folder, header, netlist)
    parameter_file = folder / "parameters.txt"
    parameter_file.write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))
    print(f"lsb_na = {(dac['i_code127'] - dac['i_zero']) / 127 * 1e9}")
    print(f"half_na = {(dac['i_half'] - dac['i_zero']) * 1e9}")
    print(f"superposition_na = {superposition_error(dac) * 1e9}")
    print(f"dac_output_ppm_per_v = {dac['g_dac_rel'] * 1e6}")
    print(f"dac_column_pf = {dac['c_dac'] * 1e12}")
    print(f"cf_pf = {parameters['c_f'] * 1e12}")
    print(f"cf_low_pf = {parameters['c_f_low'] * 1e12}")
    print(f"ota_offset_mv = {parameters['v_os_ota'] * 1e3}")
    print(f"reset_step_mv = {parameters['v_reset_step'] * 1e3}")
    print(f"comparator_offset_mv = {parameters['v_os_cmp'] * 1e3}")
    binary = build_model(folder)

    if pedestal is None:
        # Sweep every code and a dense set of pedestals on the model
        log("sweeping 128 codes on the model")
        codes = [line.split() for line in run_model(binary, parameter_file, "+mode=codes").splitlines()
                 if line.startswith("code ")]
        currents = [float(fields[2]) for fields in codes]
        (folder / "codes.txt").write_text("".join(f"{fields[1]} {fields[2]}\n" for fields in codes))
        dnl, inl, lsb = linearity(currents)
        print(f"dnl_lsb = {dnl}")
        print(f"inl_lsb = {inl}")

        low, high, step = SWEEP
        log(f"calibrating the model at pedestals from {low:g} to {high:g} A in {step:g} A steps")
        rows = [line.split() for line in run_model(binary, parameter_file, "+mode=sweep", f"+from={low:e}",
                                                     f"+to={high:e}", f"+step={step:e}").splitlines()
                if line.startswith("pedestal ")]
        expected = round((high - low) / step) + 1
        if len(rows) != expected:
            raise RuntimeError(f"the pedestal sweep gave {len(rows)} results, not {expected}")
        (folder / "sweep.txt").write_text("".join(" ".join(fields[1:]) + "\n" for fields in rows))
        if any(int(fields[4]) != 1 for fields in rows):
            raise RuntimeError("a search of the pedestal sweep did not finish")
        residuals = [abs(float(fields[3])) * 1e9 for fields in rows]
        worst = max(range(len(rows)), key=lambda k: residuals[k])
        print(f"sweep_residual_na = {residuals[worst]}")
        print(f"sweep_worst_pedestal_ua = {float(rows[worst][1]) * 1e6}")
        print(f"sweep_range_flags = {sum(int(fields[5]) for fields in rows)}")

        # Run one low-gain line on the model and on transistors, and refer
        # both INT ramps to the input through the model's own c_f_low
        line = LOW_GAIN_LINE
        log(f"running a low-gain line at code {line['code']} on the model and on transistors")
        model_a, model_b = held_line_model(binary, parameter_file, line)
        deck = compose(BENCH / "model_low_gain.sp", header, netlist, extra=held_line_deck(line))
        transistor = parse_values(run_spice(deck, folder, "low_gain"), ["int_a", "int_b"])
        model_ramp = ramp_current(model_a, model_b, line, parameters["c_f_low"])
        transistor_ramp = ramp_current(transistor["int_a"], transistor["int_b"], line, parameters["c_f_low"])
        print(f"low_gain_model_na = {model_ramp}")
        print(f"low_gain_transistor_na = {transistor_ramp}")
        print(f"low_gain_agreement_na = {abs(model_ramp - transistor_ramp)}")
        return

    # Calibrate the model at the pedestal being judged
    log(f"calibrating the model at {pedestal}")
    edges, strobes, final = parse_trace(run_model(binary, parameter_file, f"+iped={amps(pedestal):e}"))
    print(f"model_code = {final['code']}")
    print(f"model_residual_na = {final['net'] * 1e9}")

    # Replay its trial codes and final code on transistors
    reads = [strobe["time"] for strobe in strobes] + [final["time"]]
    times = "".join(f".csparam t_read{point} = {time * 1e-9:.9e}\n" for point, time in enumerate(reads, 1))
    channel = f".include {ROOT / 'ip' / 'integrator.spice'}\n" + open_core((ROOT / "ip" / "enkor_core.spice").read_text(),
                                                                     (ROOT / "ip" / "enkor_column.spice").read_text())
    extra = channel + line_sources(edges) + times + f".param t_stop = {(final['time'] + 1000) * 1e-9:.9e}\n"
    deck = compose(BENCH / "model_replay.sp", header, netlist, extra=extra)
    deck = set_pedestal(deck, pedestal)
    names = [f"{name}_{point}" for point in range(1, 9) for name in ("pixel_less_pin_na", "col_slope")]
    names += [f"cmp_{point}" for point in range(1, 8)]
    transistor = parse_values(run_spice(deck, folder, "replay"), names)
    print(f"transistor_residual_na = {transistor_net(transistor, dac['c_dac'], 8)}")
    print(f"decisions_differ = {sum(int(transistor[f'cmp_{k}'] != strobe['cmp']) for k, strobe in enumerate(strobes, 1))}")
    worst, points = agreement(strobes, final, transistor, dac["c_dac"])
    (folder / "agreement.txt").write_text("".join(f"{point} {a:.6f} {b:.6f}\n" for point, (a, b) in enumerate(points, 1)))
    print(f"agreement_na = {worst}")


if __name__ == "__main__":
    main()
