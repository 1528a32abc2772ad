"""Block simulations that the model is fitted to, through the corner's header and the configured netlist."""

import os
import re
import subprocess

import numpy as np

from fit import FitError, fit_mos, fit_ratio, fit_resistor, fit_switch
import krestel
from krestel import Design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TEMPERATURES = [-40.0, -27.5, -15.0, -2.5, 10.0, 22.5, 25.0, 35.0, 47.5, 60.0, 72.5, 85.0]
SUPPLIES = [1.62, 1.8, 1.98]


# fitted ranges: ma near 5 uA at vsb 0, each mb unit near 1.25 uA with sb under it
MA_RANGE = (2.5e-6, 8e-6)
MB_RANGE = (0.6e-6, 2.5e-6)
MP_RANGE = (2.5e-6, 9e-6)

VGS_STEPS = "0.3 1.0 0.005"
VSG_STEPS = "-1.6 -0.6 0.005"
NMOS_VDS = [0.4, 0.8, 1.2]
NMOS_VSB = [0.0, 0.1, 0.2, 0.3]
R1_SOURCES = [0.0, 0.1, 0.2]
TREE_SOURCES = [0.2, 0.3, 0.4]
MIRROR_CURRENTS = [4e-6, 5e-6, 6e-6]
MIRROR_X = 0.8

DEVICES = """krestel_bias model blocks: units and switches
.include {header}

vgn gn 0 0.6
vdn dn 0 0.8
vbn bn 0 0
xn dn gn 0 bn sky130_fd_pr__nfet_01v8 {nmos}

vgp gp 0 -1.0
vdp dp 0 -0.3
xp dp gp 0 0 sky130_fd_pr__pfet_01v8 {pmos}

vrd rd 0 0.1
xrd rd 0 0 sky130_fd_pr__res_high_po {divider}
vrs rs 0 0.1
xrs rs 0 0 sky130_fd_pr__res_high_po {string}
vru ru 0 0.1
xru ru 0 0 sky130_fd_pr__res_high_po {r1}

vgs1 gs1 0 1.8
vss1 ss1 0 0
vds1 ds1 ss1 1m
xs1 ds1 gs1 ss1 0 sky130_fd_pr__nfet_01v8 {r1_switch}
vgs2 gs2 0 1.8
vss2 ss2 0 0.3
vds2 ds2 ss2 1m
xs2 ds2 gs2 ss2 0 sky130_fd_pr__nfet_01v8 {tree_switch}

.control
set num_threads=1
set wr_singlescale
option numdgt=12
let index = 0
foreach celsius {temps}
  option temp=$celsius
  foreach vsb {vsbs}
    alter vbn = -$vsb
    dc vgn {vgs} vdn {vds}
    wrdata {folder}/nmos_{{$&index}}_{{$vsb}}.dat -i(vdn)
  end
  dc vgp {vsg}
  wrdata {folder}/pmos_{{$&index}}.dat i(vdp)
  op
  print i(vrd) i(vrs) i(vru) > {folder}/res_{{$&index}}.txt
  foreach gate {supplies}
    alter vgs1 = $gate
    alter vgs2 = $gate
    foreach source {r1_sources}
      alter vss1 = $source
      op
      print -i(vds1) > {folder}/r1sw_{{$&index}}_{{$gate}}_{{$source}}.txt
    end
    foreach source {tree_sources}
      alter vss2 = $source
      op
      print -i(vds2) > {folder}/treesw_{{$&index}}_{{$gate}}_{{$source}}.txt
    end
  end
  let index = index + 1
end
.endc
.end
"""

MIRROR = """krestel_bias model blocks: mirror ratios
.include {header}
.include {netlist}
.include {root}/bench/loads.sp

vsup vdd 0 1.8
ib vp 0 5u
vx x 0 {x}
vs0 iout0 l0 0
vs1 iout1 l1 0
vs2 iout2 l2 0
vs3 iout3 l3 0
xl0 l0 0 load_lna
xl1 l1 0 load_mixer
xl2 l2 0 load_vco
xl3 l3 0 load_lobuf
xm vdd 0 vp vc x iout0 iout1 iout2 iout3 0 0 0 0 krestel_mirror

.nodeset v(vp)=0.7
.control
set num_threads=1
let index = 0
foreach celsius {temps}
  option temp=$celsius
  foreach supply {supplies}
    alter vsup = $supply
    foreach bias {currents}
      alter ib = $bias
      op
      print i(vx) i(vs0) i(vs1) i(vs2) i(vs3) > {folder}/mirror_{{$&index}}_{{$supply}}_{{$bias}}.txt
    end
  end
  let index = index + 1
end
.endc
.end
"""


class BlockError(RuntimeError):
    pass


def mos_geometry(unit):
    """Instance parameters of a unit as the cells draw it: 0.29 um of diffusion beyond the gate."""
    w, l = unit
    return f"w={w:g} l={l:g} ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def res_geometry(unit):
    return f"w={unit[0]:g} l={unit[1]:g}"


def free_header(folder, name):
    """The corner's header without its .temp and supply lines, for decks that set their own."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    text = re.sub(r"^\.temp .*$", "", text, flags=re.M)
    text = re.sub(r"^\.param vdd=.*$", "", text, flags=re.M)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def _number_list(values):
    return " ".join(f"{value:g}" for value in values)


def _run(folder, name, text):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, flags=re.M | re.I):
        raise BlockError(f"ngspice failed on {deck}; see {name}.log")


def _printed(path, count):
    """Values of one `print ... > file` line set: every 'name = value' in the file, in order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from error
    values = [float(value) for value in re.findall(r"=\s*(\S+)", text)]
    if len(values) != count:
        raise BlockError(f"{path}: {len(values)} values where {count} were expected")
    return values


def _table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != columns or data.shape[0] == 0:
        raise BlockError(f"{path}: {data.shape[1]} columns where {columns} were expected")
    return data


def simulate(folder, header, netlist, design=Design()):
    """Runs both block decks in folder, with the units as the model types them, and returns the raw points."""
    temps = _number_list(TEMPERATURES)
    _run(folder, "devices", DEVICES.format(
        header=header, nmos=mos_geometry(design.nmos_unit), pmos=mos_geometry(design.pmos_unit),
        divider=res_geometry(design.divider_unit), string=res_geometry(design.string_unit),
        r1=res_geometry(design.r1_unit), r1_switch=mos_geometry(design.r1_switch),
        tree_switch=mos_geometry(design.tree_switch), temps=temps, vsbs=_number_list(NMOS_VSB), vgs=VGS_STEPS,
        vds=f"{NMOS_VDS[0]} {NMOS_VDS[-1]} {NMOS_VDS[1] - NMOS_VDS[0]:g}", vsg=VSG_STEPS,
        supplies=_number_list(SUPPLIES), r1_sources=_number_list(R1_SOURCES),
        tree_sources=_number_list(TREE_SOURCES), folder=folder))
    _run(folder, "mirror", MIRROR.format(header=header, netlist=netlist, root=ROOT, x=MIRROR_X, temps=temps,
                                        supplies=_number_list(SUPPLIES),
                                        currents=_number_list(MIRROR_CURRENTS), folder=folder))

    points = {key: [] for key in ("nmos", "pmos", "res", "r1sw", "treesw", "mirror")}
    for index, temp in enumerate(TEMPERATURES):
        for vsb in NMOS_VSB:
            data = _table(os.path.join(folder, f"nmos_{index}_{vsb:g}.dat"), 2)
            per_vds = data.shape[0] // len(NMOS_VDS)
            if per_vds * len(NMOS_VDS) != data.shape[0]:
                raise BlockError(f"nmos_{index}_{vsb:g}.dat: {data.shape[0]} rows for {len(NMOS_VDS)} drain voltages")
            vds = np.repeat(NMOS_VDS, per_vds)
            points["nmos"] += [(temp, vgs, vsb, d, i) for (vgs, i), d in zip(data, vds)]
        data = _table(os.path.join(folder, f"pmos_{index}.dat"), 2)
        points["pmos"] += [(temp, -vg, 0.0, 0.3, i) for vg, i in data]
        points["res"].append([temp] + [-0.1 / i for i in _printed(os.path.join(folder, f"res_{index}.txt"), 3)])
        for gate in SUPPLIES:
            for source in R1_SOURCES:
                current, = _printed(os.path.join(folder, f"r1sw_{index}_{gate:g}_{source:g}.txt"), 1)
                points["r1sw"].append((temp, gate, source, 1e-3 / current))
            for source in TREE_SOURCES:
                current, = _printed(os.path.join(folder, f"treesw_{index}_{gate:g}_{source:g}.txt"), 1)
                points["treesw"].append((temp, gate, source, 1e-3 / current))
            for bias in MIRROR_CURRENTS:
                values = _printed(os.path.join(folder, f"mirror_{index}_{gate:g}_{bias:g}.txt"), 5)
                points["mirror"].append([temp, gate, bias] + values)
    return {key: np.array(value, dtype=float) for key, value in points.items()}


def fit(points):
    """Process quantities from the block points."""
    nmos = points["nmos"]
    temp, vgs, vsb, vds, current = nmos.T
    ma = (vsb == 0) & (vds > 0.6) & (current > MA_RANGE[0]) & (current < MA_RANGE[1])
    mb = (vsb > 0) & (vds < 1.0) & (current > MB_RANGE[0]) & (current < MB_RANGE[1])
    chosen = nmos[ma | mb]
    nmos_fit, _ = fit_mos(*chosen.T)

    pmos = points["pmos"]
    chosen = pmos[(pmos[:, 4] > MP_RANGE[0]) & (pmos[:, 4] < MP_RANGE[1])]
    pmos_fit, _ = fit_mos(*chosen.T, vt_guess=1.0)

    res = points["res"]
    mirror = points["mirror"]
    bias = mirror[:, 2]
    return krestel.Process(
        nmos=nmos_fit,
        pmos=pmos_fit,
        divider=fit_resistor(res[:, 0], res[:, 1]),
        string=fit_resistor(res[:, 0], res[:, 2]),
        r1_unit=fit_resistor(res[:, 0], res[:, 3]),
        r1_switch=fit_switch(*points["r1sw"].T),
        tree_switch=fit_switch(*points["treesw"].T),
        x_ratio=fit_ratio(mirror[:, 0], mirror[:, 1], mirror[:, 3] / bias),
        out_ratio=fit_ratio(mirror[:, 0], mirror[:, 1], mirror[:, 4:8].mean(axis=1) / (2 * bias)),
    )


def process_for_corner(folder, header, netlist):
    try:
        return fit(simulate(folder, header, netlist))
    except FitError as error:
        raise BlockError(str(error)) from error
