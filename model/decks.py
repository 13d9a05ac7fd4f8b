"""ngspice decks of the model bench, written into the run folder."""
import os

CODES = 32
NODES = 12
BAND = (20e9, 30e9)
BAND_POINTS = 41
# The array's admittances are smooth over the band, so its decks run at 1 GHz steps, 24 GHz among them, and the
# bench interpolates them to the band's 0.25 GHz steps. On the RC extraction at tt even 5 points moved the model's
# phase by only 2e-5 deg.
ARRAY_POINTS = 11


def includes(header, netlist, root, levels=("tamps_ind", "tamps_line", "tamps_ctrl", "tamps")):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(root, 'spice', name + '.spice')}" for name in levels]
    return "\n".join(lines)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def code_alters(code, vdd):
    return "\n".join(f"alter vc{bit} dc = {level * vdd}" for bit, level in enumerate(code_bits(code)))


# code pins through 100 ohm, test mode and power-down off, the test pin and detector loaded
PINS = """vc0 c0_s 0 0
vc1 c1_s 0 0
vc2 c2_s 0 0
vc3 c3_s 0 0
vc4 c4_s 0 0
rc0 c0_s c0 100
rc1 c1_s c1 100
rc2 c2_s c2 100
rc3 c3_s c3 100
rc4 c4_s c4 100
vpd pd_s 0 0
rpd pd_s pd 100
vtest test_s 0 0
rtest test_s test 100
vtclk tclk_s 0 0
rtclk tclk_s tclk 100
cload_atest atest 0 50p
rload_atest atest 0 1meg
cload_vdet vdet 0 1p"""

# the control chain as the macro holds it, with its wire loads
CHAIN = """vdd vdd 0 {vdd}
xctrl vdd 0 c0 c1 c2 c3 c4 pd test tclk pdi pdb vctl vsh vsm vsl ib_det vdet atest tamps_ctrl
cw_vctl vctl 0 25f
cw_vsh vsh 0 10f
cw_vsm vsm 0 10f
cw_vsl vsl 0 10f
cw_idet ib_det 0 5f"""

# the line on VCTL and the levels, its ports in 50 ohm
LINE = """xline rfin rfout vctl vsh vsm vsl 0 tamps_line
rport1 rfin 0 50
rport2 rfout 0 50"""


def control_deck(header, netlist, root, vdd, out="ctrl"):
    """One op a code for VCTL, the levels and the detector's bias; then the detector tap and the DC block over
    the band.

    The array is left off here because its fingers draw no DC current and make each op many times slower;
    the noise deck holds it, and its ops check VCTL with the array on at the noise codes.
    """
    body = []
    for code in range(CODES):
        body += [code_alters(code, vdd), "op",
                 f'echo "{code} $&v(vctl) $&v(vsl) $&v(vsm) $&v(vsh)" >> {out}_levels.txt',
                 f'echo "{code} $&v(pdi) $&v(pdb) $&v(ib_det) $&v(vdet)" >> {out}_bias.txt', "destroy all"]
    return f"""* TAMPS model: control chain per code, detector tap and DC block
{includes(header, netlist, root, levels=("tamps_ctrl",))}
{CHAIN}
{PINS}

* detector as on RFOUT, probed at the port's DC level
xdet vdd 0 pdi pdb ib_det rftap vdet tamps_det
vtap rftap 0 dc 0 ac 1

* DC block driven from each side in turn
xblock1 pa1 pb1 tamps_dcblk
vpa1 pa1 0 dc 0 ac 1
vpb1 pb1 0 dc 0 ac 0
xblock2 pa2 pb2 tamps_dcblk
vpa2 pa2 0 dc 0 ac 0
vpb2 pb2 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f {out}_levels.txt {out}_bias.txt {out}_ac.txt
{chr(10).join(body)}
{code_alters(0, vdd)}
ac lin {BAND_POINTS} {BAND[0]} {BAND[1]}
wrdata {out}_ac.txt i(vtap) i(vpa1) i(vpb1) i(vpa2) i(vpb2)
.endc
.end
"""


def probes(count):
    return "\n".join(f"vp{i} n{i} 0 dc 0 ac 1" for i in range(count))


def currents(count):
    return " ".join(f"i(vp{i})" for i in range(count))


def array_deck(header, netlist, points, out="array", frequencies=ARRAY_POINTS):
    """Every node driven at its DC (the point's VCTL) with an AC probe; one op and AC run a point.

    points holds (vctl, vsl, vsm, vsh) tuples.
    """
    body = []
    for k, (vctl, vsl, vsm, vsh) in enumerate(points):
        body += [f"alter vctl dc = {vctl:.6f}"] + [f"alter vp{i} dc = {vctl:.6f}" for i in range(NODES)]
        body += [f"alter vsl dc = {vsl:.6f}", f"alter vsm dc = {vsm:.6f}", f"alter vsh dc = {vsh:.6f}",
                 f"ac lin {frequencies} {BAND[0]} {BAND[1]}",
                 f"let point_column = {k} + 0 * real(frequency)",
                 f"wrdata {out}_y.txt point_column {currents(NODES)}", "destroy all"]
    return f"""* TAMPS model: node admittances of the varactor array
.include {header}
.include {netlist}
.option klu
xvar n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 vctl vsh vsm vsl 0 tamps_var
vctl vctl 0 0
vsl vsl 0 0
vsm vsm 0 0
vsh vsh 0 0
{probes(NODES)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f {out}_y.txt
{chr(10).join(body)}
.endc
.end
"""


def coupling_deck(header, netlist, points, out="coupling", frequencies=ARRAY_POINTS):
    """Every node driven alone in turn, the others at AC ground; twelve AC runs a point give the whole Y matrix.

    points holds (vctl, vsl, vsm, vsh) tuples. This is the array's admittance matrix the way the line sees it,
    with the coupling between banks through the shared VSS plane off the diagonal.
    """
    body = []
    for k, (vctl, vsl, vsm, vsh) in enumerate(points):
        body += [f"alter vctl dc = {vctl:.6f}"] + [f"alter vp{i} dc = {vctl:.6f}" for i in range(NODES)]
        body += [f"alter vsl dc = {vsl:.6f}", f"alter vsm dc = {vsm:.6f}", f"alter vsh dc = {vsh:.6f}"]
        for port in range(NODES):
            body += [f"alter @vp{i}[acmag] = {int(i == port)}" for i in range(NODES)]
            body += [f"ac lin {frequencies} {BAND[0]} {BAND[1]}",
                     f"let point_column = {k} + 0 * real(frequency)",
                     f"let port_column = {port} + 0 * real(frequency)",
                     f"wrdata {out}_y.txt point_column port_column {currents(NODES)}", "destroy all"]
    return f"""* TAMPS model: admittance matrix of the varactor array
.include {header}
.include {netlist}
.option klu
xvar n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 vctl vsh vsm vsl 0 tamps_var
vctl vctl 0 0
vsl vsl 0 0
vsm vsm 0 0
vsh vsh 0 0
{probes(NODES)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f {out}_y.txt
{chr(10).join(body)}
.endc
.end
"""


def macro_deck(header, netlist, root, vdd, f=24e9, out="macro"):
    """The whole macro between 50 ohm ports, one S-parameter point a code."""
    body = []
    for code in range(CODES):
        body += [code_alters(code, vdd), f"sp lin 1 {f} {f}",
                 f"let code_column = {code} + 0 * real(frequency)",
                 f"wrdata {out}_sp.txt code_column S_1_1 S_2_1 S_2_2", "destroy all"]
    return f"""* TAMPS model: whole macro at transistor level, S-parameters at {f / 1e9:g} GHz per code
{includes(header, netlist, root)}
.option noopiter
vdd vdd 0 {{vdd}}
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout vdd 0 c0 c1 c2 c3 c4 pd test tclk atest vdet tamps
{PINS}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f {out}_sp.txt
{chr(10).join(body)}
.endc
.end
"""


# the chain's outputs that bias the RF path, each held by a source set per code
BIAS_NODES = ("vctl", "vsl", "vsm", "vsh", "pdi", "pdb", "ib_det", "vdet")


def bias_alters(values):
    return "\n".join(f"alter vb_{node} dc = {value:.9g}" for node, value in zip(BIAS_NODES, values))


def line_deck(header, netlist, root, vdd, bias, f=24e9, out="line"):
    """The macro's RF path between 50 ohm ports, biased per code from the control chain's op.

    bias holds one row a code: VCTL, VSL, VSM, VSH, then PDI, PDB, IB_DET and VDET for the detector. The
    sequencer's gates make the whole macro's op crawl, while the varactor gates and the groups' sources draw no
    DC current, so the chain is solved on its own and everything on the RF path stays here, the detector with its
    bias and the wire loads included.
    """
    if len(bias) != CODES or any(len(row) != len(BIAS_NODES) for row in bias):
        raise ValueError(f"line deck needs {len(BIAS_NODES)} bias values for each of {CODES} codes")
    body = []
    for code, row in enumerate(bias):
        body += [bias_alters(row), f"sp lin 1 {f} {f}",
                 f"let code_column = {code} + 0 * real(frequency)",
                 f"wrdata {out}_sp.txt code_column S_1_1 S_2_1 S_2_2", "destroy all"]
    sources = "\n".join(f"vb_{node} {node} 0 0" for node in BIAS_NODES)
    return f"""* TAMPS model: RF path of the macro, S-parameters at {f / 1e9:g} GHz per code
{includes(header, netlist, root, levels=("tamps_ind", "tamps_line"))}
* The default solver spends most of each code reordering the 34k equations, which KLU does not
.option klu
vdd vdd 0 {{vdd}}
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xline rfin rfout vctl vsh vsm vsl 0 tamps_line
xdet vdd 0 pdi pdb ib_det rfout vdet tamps_det
cload_vdet vdet 0 1p

* wire loads of the macro
cw_vctl vctl 0 25f
cw_vsh vsh 0 10f
cw_vsm vsm 0 10f
cw_vsl vsl 0 10f
cw_idet ib_det 0 5f

* the control chain's outputs at the code
{sources}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f {out}_sp.txt
{chr(10).join(body)}
.endc
.end
"""


def noise_deck(header, netlist, root, vdd, codes, band, resistor, checks=(0, 31), out="noise"):
    """Control-node noise at some codes with the line on VCTL, and an rppd alone against 4kTR.

    KLU is left out because ngspice does not run .noise on it. Every op of this circuit crawls through the
    sequencer's gates, so each noise analysis keeps its operating point (keepopinfo), and VCTL and the levels
    with the array on are read there at the check codes.
    """
    width, length = resistor
    body = []
    for code in codes:
        body += [code_alters(code, vdd), f"noise v(vctl) vdd dec 20 {band[0]} {band[1]}",
                 f'echo "{code} $&onoise_total" >> {out}_vctl.txt']
        if code in checks:
            body += ["setplot previous", "setplot previous",
                     f'echo "{code} $&v(vctl) $&v(vsl) $&v(vsm) $&v(vsh)" >> {out}_levels.txt']
        body.append("destroy all")
    return f"""* TAMPS model: control-node noise and rppd noise
{includes(header, netlist, root)}
.option noopiter keepopinfo
{CHAIN.replace("vdd vdd 0 {vdd}", "vdd vdd 0 dc {vdd} ac 1")}
{LINE}
{PINS}

* one R_b alone: DC resistance, and its open-end noise with 1 fF
vrdc rdc_in 0 dc 0.1
xrdc rdc_in rdc_out 0 rppd w={width} l={length} b=0
vrsense rdc_out 0 0
vrn rn_in 0 dc 0 ac 1
xrn rn_in rn_out 0 rppd w={width} l={length} b=0
crn rn_out 0 1f

.control
set num_threads=1
shell rm -f {out}_vctl.txt {out}_rppd.txt {out}_levels.txt
{code_alters(0, vdd)}
noise v(rn_out) vrn lin 3 0.5e6 1.5e6
setplot previous
let density = onoise_spectrum[1]
set density = "$&density"
setplot previous
let resistance = 0.1 / abs(i(vrsense))
echo "$&resistance $density" >> {out}_rppd.txt
destroy all
{chr(10).join(body)}
.endc
.end
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path
