"""Bridge, d_cosim and kit-buffer lines that connect yqs_cosim to a transistor deck."""

import os
from pathlib import Path

import yqsbench
from segtable import COARSE_TOP

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"

INPUTS = ["clk_logic", "rst_n", "decision", "decision0", "ref_ok"]
STATUS = ["cal_en", "locked", "preset_done", "preset_ok"]
# status outputs that reach transistor blocks, through a kit buffer like the codes
DRIVING_STATUS = ["cal_en"]


def output_nodes():
    """yqs_cosim's outputs in the d_cosim port order (each port MSB first)."""
    coarse = [f"th{s}_{j}" for s in range(4) for j in range(COARSE_TOP, 0, -1)]
    fine = [f"f{s}_{b}" for s in range(4) for b in range(5, -1, -1)]
    offset = [f"o{b}" for b in range(4, -1, -1)]
    return coarse + fine + offset + STATUS


def code_nodes():
    return [n for n in output_nodes() if n not in STATUS]


def driving_nodes():
    """Outputs that drive transistor blocks: the codes, the offset and cal_en."""
    return code_nodes() + DRIVING_STATUS


def kit_cells(folder, names=(BUFFER,), source=KIT_SPICE):
    """Copy the named standard-cell subcircuits from the kit into folder/kit_cells.spice."""
    wanted = {n.lower() for n in names}
    blocks = {}
    current = None
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            current = words[1].lower()
            blocks[current] = []
        if current:
            blocks[current].append(line)
            if words[:1] and words[0].lower() == ".ends":
                current = None
    missing = sorted(wanted - set(blocks))
    if missing:
        raise yqsbench.BenchError(f"kit has no {', '.join(missing)}")
    path = Path(folder) / "kit_cells.spice"
    path.write_text("\n".join("\n".join(blocks[n.lower()]) + "\n" for n in names))
    return path


def cosim_lines(vvp="yqs_cosim.vvp", vdd=1.8, buffered=None, supply="vdd", ground="vss",
                output_delay=2e-9, edge=100e-12, suffix=""):
    """Deck lines for the logic's d_cosim instance, its bridges and its kit buffers.

    Analog inputs are the nodes named in INPUTS. Every output X leaves the
    d_cosim as X_d, is made analog on X_dac by a dac_bridge, and, where listed
    in buffered (default: every code bit and cal_en), drives the deck node X through one
    kit buffer on supply and ground. Unbuffered outputs stop at X_dac.
    """
    outputs = output_nodes()
    buffered = driving_nodes() if buffered is None else list(buffered)
    unknown = [n for n in buffered if n not in outputs]
    if unknown:
        raise yqsbench.BenchError(f"not outputs of yqs_cosim: {', '.join(unknown)}")
    half = vdd / 2

    def vector(names, tail):
        return " ".join(f"{n}{suffix}{tail}" for n in names)

    lines = [
        "* logic inputs",
        f"alogic_in [{vector(INPUTS, '')}] [{vector(INPUTS, '_d')}] logic_in{suffix}",
        f".model logic_in{suffix} adc_bridge in_low={half:g} in_high={half:g} rise_delay=1e-12 fall_delay=1e-12",
        "",
        "* logic",
        # The output delay stands for the synthesised logic's clock to output.
        f"alogic [{vector(INPUTS, '_d')}]",
        f"+ [{vector(outputs, '_d')}] logic{suffix}",
        f'.model logic{suffix} d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={output_delay:g}',
        "",
        "* logic outputs",
        f"alogic_out [{vector(outputs, '_d')}]",
        f"+ [{vector(outputs, '_dac')}] logic_out{suffix}",
        f".model logic_out{suffix} dac_bridge out_low=0 out_high={vdd:g} out_undef={half:g} input_load=1e-15",
        f"+ t_rise={edge:g} t_fall={edge:g}",
    ]
    if buffered:
        lines += ["", "* kit buffers between the bridges and the transistor blocks"]
        lines += [f"xbuf_{n}{suffix} {n}{suffix}_dac {ground} {ground} {supply} {supply} {n}{suffix} {BUFFER}"
                  for n in buffered]
    return "\n".join(lines) + "\n"
