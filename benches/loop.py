"""Loop gain of the TIA and the replica by Middlebrook's double injection.

The feedback inverters are found in whatever netlist signoff hands over
($SIGNOFF_NETLIST): a PMOS and an NMOS with a common gate and drain, with
other elements joining that drain back to the gate. The stage whose input is
pd is the TIA and the one on rep_in is the replica. The netlist may hold the
stage as its own subcircuit (schematic) or flat inside rx_core (extracted).
Each stage is probed in place, inside the whole receiver at calibration code 42
with half set, so it carries its real loads.
"""

import os
import re
import subprocess
import sys

ROOT = os.getcwd()
STAGE_INPUTS = {"tia": "pd", "replica": "rep_in"}
SWEEP = "dec 40 1e6 2e10"
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")
HARNESS = [os.path.join(ROOT, "benches", name) for name in ("photodiode.spice", "receiver.spice", "static_code.spice")]
TOP = os.path.join(ROOT, "cells", "rx_analog.spice")


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def read_subckts(path):
    """Subcircuits of a netlist: name to ports, parameters line and body lines."""
    lines = []
    for raw in open(path, encoding="utf-8"):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1]
            subckts[current] = {
                "ports": [word for word in words[2:] if "=" not in word],
                "params": [word for word in words[2:] if "=" in word],
                "body": [],
            }
        elif key == ".ends":
            current = None
        elif current:
            subckts[current]["body"].append(line)
    return subckts


def element(line):
    """Name, nodes and the rest (model and parameters) of one element line."""
    words = line.split(";")[0].split("$")[0].split()
    name, kind = words[0], words[0][0].upper()
    if kind == "X":
        nodes = [word for word in words[1:] if "=" not in word]
        return name, nodes[:-1], " ".join([nodes[-1]] + [word for word in words[1:] if "=" in word])
    count = {"M": 4, "N": 4, "Q": 3}.get(kind, 2)
    return name, words[1:1 + count], " ".join(words[1 + count:])


def model_of(rest):
    return rest.split()[0].lower() if rest else ""


def feedback_inverters(body):
    """(input, output) of every inverter whose output is joined back to its input.

    Extraction may name either side of a finger its drain, so a PMOS and an NMOS
    form an inverter where they share the gate and one of their channel nodes.
    """
    devices = [element(line) for line in body if line.split()[0][0].upper() in "XMN"]
    transistors = [(model_of(rest), nodes) for _, nodes, rest in devices if len(nodes) == 4]
    found = []
    for model_p, nodes_p in transistors:
        if "pmos" not in model_p:
            continue
        for model_n, nodes_n in transistors:
            if "nmos" not in model_n or nodes_n[1] != nodes_p[1]:
                continue
            node_in = nodes_p[1]
            for node_out in sorted({nodes_p[0], nodes_p[2]} & {nodes_n[0], nodes_n[2]}):
                if node_out != node_in and (node_in, node_out) not in found \
                        and feedback_elements(body, node_in, node_out):
                    found.append((node_in, node_out))
    return found


def feedback_elements(body, node_in, node_out):
    """Elements other than the inverter's own devices that join output and input.

    An inverter device has its gate on the input and its drain or source on the output.
    """
    names = []
    for line in body:
        name, nodes, rest = element(line)
        own = len(nodes) == 4 and nodes[1] == node_in and node_out in (nodes[0], nodes[2])
        if node_in in nodes and node_out in nodes and not own:
            names.append(name)
    return names


def probed(body, node_in, node_out):
    """Body with the feedback moved to a new node and both injection probes between it and the output."""
    moved = set(feedback_elements(body, node_in, node_out))
    result = []
    for line in body:
        name, nodes, rest = element(line)
        if name in moved:
            nodes = ["loop_fb" if node == node_out else node for node in nodes]
            line = " ".join([name] + nodes + [rest])
        result.append(line)
    result.append(f"vloop_probe loop_fb {node_out} dc 0 ac {{loop_vac}}")
    result.append(f"iloop_probe 0 {node_out} dc 0 ac {{loop_iac}}")
    return result, sorted(moved)


def break_stage(subckts, stage_input):
    """Subcircuits with the stage on stage_input probed, the probe's instance path and its output node."""
    if "rx_core" not in subckts:
        fail("rx_core is not in the netlist")
    changed = dict(subckts)
    core = subckts["rx_core"]

    # Flat core: the inverter sits in rx_core itself
    for node_in, node_out in feedback_inverters(core["body"]):
        if node_in == stage_input:
            body, moved = probed(core["body"], node_in, node_out)
            changed["rx_core"] = dict(core, body=body)
            return changed, "xrx.xcore", core_node(core, node_out), moved

    # Hierarchical core: an instance of a stage subcircuit has its input on stage_input
    for index, line in enumerate(core["body"]):
        name, nodes, rest = element(line)
        model = rest.split()[0] if rest else ""
        if name[0].upper() != "X" or model not in subckts:
            continue
        stage = subckts[model]
        for node_in, node_out in feedback_inverters(stage["body"]):
            if node_in in stage["ports"] and nodes[stage["ports"].index(node_in)] == stage_input:
                body, moved = probed(stage["body"], node_in, node_out)
                changed[model + "_probe"] = dict(stage, body=body)
                core_body = list(core["body"])
                core_body[index] = " ".join([name] + nodes + [model + "_probe"] + rest.split()[1:])
                changed["rx_core"] = dict(core, body=core_body)
                prefix = f"xrx.xcore.{name.lower()}"
                if node_out in stage["ports"]:
                    output = core_node(core, nodes[stage["ports"].index(node_out)])
                else:
                    output = f"{prefix}.{node_out}"
                return changed, prefix, output, moved
    fail(f"no feedback inverter on {stage_input} in rx_core")


def core_node(core, node):
    """Simulator name of a node inside the receiver's core instance."""
    if node in core["ports"]:
        fail(f"the stage output {node} is a port of rx_core")
    return f"xrx.xcore.{node}".lower()


def write_cells(path, subckts):
    with open(path, "w", encoding="utf-8") as handle:
        for name, subckt in subckts.items():
            handle.write(f".subckt {name} {' '.join(subckt['ports'] + subckt['params'])}\n")
            handle.write("\n".join(subckt["body"]) + f"\n.ends {name}\n\n")


def write_deck(path, header, cells, prefix, output):
    includes = "\n".join(f".include {name}" for name in [header, STDCELLS, cells, TOP] + HARNESS)
    deck = f"""* Loop gain by Middlebrook's double injection
{includes}
.param loop_vac=0 loop_iac=0 cal_code=42 cal_half=1
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vddd}}
iphoto vdda pd dc 0

.control
set num_threads=1
alterparam loop_vac=1
reset
ac {SWEEP}
let v_return = v({output})
let v_forward = v({prefix}.loop_fb)
alterparam loop_vac=0
alterparam loop_iac=1
reset
ac {SWEEP}
let i_forward = -i(v.{prefix}.vloop_probe)
let i_return = 1 - i_forward
* Combine the voltage and current ratios by Middlebrook's formula
let gain_v = -ac1.v_return/ac1.v_forward
let gain_i = i_return/i_forward
let loop = (gain_v*gain_i - 1)/(gain_v + gain_i + 2)
meas ac loop_dc_db find vdb(loop) at=1e6
meas ac loop_ugf when vdb(loop)=0 fall=1
let loop_phase = 180/pi*cph(loop)
meas ac loop_phase_ugf find loop_phase at=loop_ugf
let pm = 180 + loop_phase_ugf
let ugf_mhz = loop_ugf/1e6
echo "result_pm = $&pm"
echo "result_ugf = $&ugf_mhz"
echo "result_dc = $&loop_dc_db"
.endc
.end
"""
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(deck)


def simulate(directory, deck):
    run = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True, check=False)
    log = run.stdout + run.stderr
    with open(deck.replace(".sp", ".log"), "w", encoding="utf-8") as handle:
        handle.write(log)
    if run.returncode != 0 or re.search(r"^\s*Error|error:|failed", log, re.M | re.I):
        fail(f"simulation of {os.path.basename(deck)} failed")
    values = dict(re.findall(r"^result_(\w+) = ([-+0-9.eE]+)\s*$", log, re.M))
    if set(values) != {"pm", "ugf", "dc"}:
        fail(f"{os.path.basename(deck)} printed no loop figures")
    return {key: float(value) for key, value in values.items()}


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        fail(f"{missing} is not set")
    subckts = read_subckts(netlist)

    # Load the kit's compiled device models, as signoff does for plain decks
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(directory, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write("set ng_nomodcheck\nset num_threads=1\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {os.path.join(models, model)}\n")

    results = {}
    for stage, stage_input in STAGE_INPUTS.items():
        # Break the stage's feedback and run both probe injections
        cells, prefix, output, moved = break_stage(subckts, stage_input)
        print(f"loop: {stage} probed in {prefix} at {output}, feedback {' '.join(moved)}")
        cells_path = os.path.join(directory, f"loop_{stage}_cells.spice")
        write_cells(cells_path, cells)
        deck = os.path.join(directory, f"loop_{stage}.sp")
        write_deck(deck, header, cells_path, prefix, output)
        print(f"loop: running the {stage} case")
        results[stage] = simulate(directory, deck)

    for stage, values in results.items():
        print(f"{stage}_pm_deg = {values['pm']:.2f}")
        print(f"{stage}_ugf_mhz = {values['ugf']:.1f}")
        print(f"{stage}_loop_gain_db = {values['dc']:.2f}")


if __name__ == "__main__":
    main()
