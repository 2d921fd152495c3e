from pathlib import Path

import numpy as np

from sizing import ngspice

PNP = "pnp_05v5_W3p40L3p40"
EMITTER_CURRENTS = np.geomspace(0.1e-6, 20e-6, 47)  # 20 points a decade
TEMPERATURES = np.arange(-40.0, 125.0 + 2.5, 5.0)
RESISTOR = "res_high_po"
# Build this table from the combined model set only. The kit's plain ngspice library loads a
# separately fitted model at some widths (res_high_po_1p41 read 0.5 % low against the signoff run).
RESISTOR_WIDTH = 2.85  # um, drawn width of the core segment
RESISTOR_LENGTHS = [10.0, 20.0, 40.0, 80.0]  # um
RESISTOR_CURRENT = 1e-6


def write_deck(folder, corner):
    lines = [f"* pnp Vbe and res_high_po against temperature at {corner} (written by sizing/bjt_tables.py)",
             ngspice.library_line(corner)]

    # PNP UNITS, BASE AND COLLECTOR ON GROUND
    for k, current in enumerate(EMITTER_CURRENTS):
        lines.append(f"ie{k} 0 e{k} {current:.6e}")
        lines.append(f"xq{k} 0 0 e{k} sky130_fd_pr__{PNP}")

    # RESISTOR SEGMENTS
    for k, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"ir{k} 0 r{k} {RESISTOR_CURRENT:.6e}")
        lines.append(f"xr{k} r{k} 0 0 sky130_fd_pr__{RESISTOR} w={RESISTOR_WIDTH} l={length}")

    output = f"bjt_{corner}.raw"
    saves = [f"v(e{k})" for k in range(len(EMITTER_CURRENTS))]
    saves += [f"v(r{k})" for k in range(len(RESISTOR_LENGTHS))]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              "save " + " ".join(saves),
              f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {TEMPERATURES[1] - TEMPERATURES[0]}",
              f"write {output}", ".endc", ".end"]

    deck = Path(folder) / f"bjt_{corner}.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck, Path(folder) / output


def collect(data_path, corner, out_folder):
    data = ngspice.read_raw(data_path)
    temperature = data.get("temp-sweep", data.get("v(temp-sweep)"))
    if temperature is None or len(temperature) != len(TEMPERATURES):
        raise RuntimeError(f"{data_path}: temperature sweep is missing or short")
    vbe = np.column_stack([data[f"v(e{k})"] for k in range(len(EMITTER_CURRENTS))])
    resistance = np.column_stack([data[f"v(r{k})"] / RESISTOR_CURRENT for k in range(len(RESISTOR_LENGTHS))])

    pnp_path = Path(out_folder) / f"pnp_{corner}.npz"
    np.savez(pnp_path, corner=corner, device=PNP, temperature=np.asarray(temperature),
             emitter_current=EMITTER_CURRENTS, vbe=vbe)
    res_path = Path(out_folder) / f"res_{corner}.npz"
    np.savez(res_path, corner=corner, device=RESISTOR, temperature=np.asarray(temperature),
             width=RESISTOR_WIDTH, length=np.array(RESISTOR_LENGTHS), resistance=resistance)
    return [pnp_path, res_path]
