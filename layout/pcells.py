# Kit PCell variants for the RF core, one GDS each (run under KLayout's Python)
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

VARIANTS = {
    # PAIR
    "npn_nx2": ("npn13G2", {"Nx": 2}),
    "rsil_sense": ("rsil", {"w": "4u", "l": "8u"}),
    "cmim_tank": ("cmim", {"w": "14u", "l": "14u"}),
    "rppd_damp": ("rppd", {"w": "1u", "l": "1.2u"}),
    "ptap": ("ptap1", {}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    # DAC
    "nmos_unit": ("nmos", {"w": "0.3u", "l": "2u", "ng": "1"}),
    "nmos_step": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "nmos_step4": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "nmos_step5": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "nmos_inv": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "pmos_inv": ("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "cmim_hold": ("cmim", {"w": "18u", "l": "18u"}),
    "rppd_iso": ("rppd", {"w": "0.5u", "l": "9.3u"}),
    # DETECTOR
    "npn_nx1": ("npn13G2", {"Nx": 1}),
    "rppd_bias": ("rppd", {"w": "0.5u", "l": "20.6u"}),
    "rppd_feed": ("rppd", {"w": "0.5u", "l": "5u"}),
    # SalBlock is at least 0.5 um long (Rppd.e): the tail and delay resistors keep their ohms at that length
    "rppd_tail": ("rppd", {"w": "2.3u", "l": "0.5u"}),
    "rppd_load": ("rppd", {"w": "1u", "l": "1.45u"}),
    "rppd_delay": ("rppd", {"w": "8.56u", "l": "0.5u"}),
    "rhigh_rail": ("rhigh", {"w": "0.5u", "l": "2.6u"}),
    "rhigh_gate": ("rhigh", {"w": "0.5u", "l": "1.85u"}),
    "rhigh_ring": ("rhigh", {"w": "0.5u", "l": "7.4u"}),
    "nmos_ring": ("nmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    "cmim_bias": ("cmim", {"w": "20u", "l": "20u"}),
    "cmim_input": ("cmim", {"w": "8.2u", "l": "8.2u"}),
    "cmim_gate_bias": ("cmim", {"w": "10u", "l": "10u"}),
    "cmim_gate": ("cmim", {"w": "14.1u", "l": "14.1u"}),
    "cmim_delay": ("cmim", {"w": "8.94u", "l": "8.94u"}),
    "cmim_sense": ("cmim", {"w": "25.8u", "l": "25.8u"}),
    "cmim_filter": ("cmim", {"w": "43.2u", "l": "43.2u"}),
}


def make(name, pcell, values, folder):
    library = pya.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(pcell)
    parameters = {p.name: p.default for p in declaration.get_parameters()}
    parameters.update(values)
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pc_" + name)
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    layout.write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    names = sys.argv[2:] or list(VARIANTS)
    for name in names:
        pcell, values = VARIANTS[name]
        make(name, pcell, values, folder)
        print("wrote", name)
