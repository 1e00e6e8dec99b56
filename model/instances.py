"""Instance lines of the analog cells, as every model deck places them."""

# ONE LINE PER CELL
# Nets are the top level's names (analog/sporl.spice). A deck renames a net with a keyword of
# instance(), so that a port change of a cell is an edit of its line here alone.
INSTANCES = {
    "bgr": "Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb"
           " vcm vcmp vcmn vdd25 0 bgr",
    "ring": "Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vbg ib_ring pd vdd25 0 ring",
    "div2a": "Xdiv2a op0 on0 d2p d2n ib_div2a pd vdd25 0 div2",
    "div2b": "Xdiv2b d2p d2n d4p d4n ib_div2b pd vdd25 0 div2",
    "outbuf": "Xoutbuf op1 on1 clk_p clk_n ib_outbuf pd vdd25 0 outbuf",
    "cml2cmos": "Xc2c d4p d4n ck4 ck4b pd vdd12 vdd25 0 cml2cmos",
    "divm": "Xdivm ck4 msel1 msel0 div_rst fb vdd12 0 divm",
    "pfd": "Xpfd ref fb up upb dn dnb lkd div_rst vdd12 0 pfd",
    "lvshift_up": "Xshift_up up upb up_h upb_h vdd12 vdd25 0 lvshift",
    "lvshift_dn": "Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 0 lvshift",
    "cp": "Xcp up_h upb_h dn_h dnb_h vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc"
          " vdd12 vdd25 0 cp",
    "ugbp": "Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb",
    "ugbn": "Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb",
    "cmfb": "Xcmfb vcp vcn vcm cmc div_rst ib_cmfb pd vdd25 0 cmfb",
    "lpf": "Xlpf vcp vcn c1p c1n 0 lpf",
    "preset": "Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset",
}


class InstanceError(KeyError):
    pass


def instance(cell, suffix="", **nets):
    """The cell's line with nets renamed (vdd25="vdd25_ring"), its name extended by suffix."""
    if cell not in INSTANCES:
        raise InstanceError(f"no instance line for '{cell}'")
    words = INSTANCES[cell].split()
    ports = words[1:-1]
    unknown = set(nets) - set(ports)
    if unknown:
        raise InstanceError(f"{cell} has no net {', '.join(sorted(unknown))}")
    ports = [nets.get(port, port) for port in ports]
    return " ".join([words[0] + suffix, *ports, words[-1]])


def nets(cell):
    return INSTANCES[cell].split()[1:-1]


def name(cell):
    """The instance's name as ngspice prints it (xring)."""
    if cell not in INSTANCES:
        raise InstanceError(f"no instance line for '{cell}'")
    return INSTANCES[cell].split()[0].lower()

