"""The ring's frequency against band and vd, with its bias from bgr and its real loads."""

from . import measure, ngspice, seed, windows

# The lines are fed through LINE_R into the filter's own capacitor, as in osc.
LINE_R = 50
LINE_C = 1.8e-12


def band_levels(band, vdd):
    """Logic levels of band2..band0 for a band code."""
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} is outside 0..7")
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(3)]


def deck(ctx, plan, held, output):
    """One run holding each (band, vd) of plan in a window of its own."""
    params = ctx.params()
    for band, _ in plan:
        band_levels(band, params["vdd"])
    codes = "\n".join(
        f"Bband{bit} band{bit}_source 0 {windows.level([(band >> bit) & 1 for band, _ in plan], params['vdd'])}"
        for bit in range(3))
    return f"""* ring band sweep
.include {ctx.header}
.include {ctx.netlist}
.param vdd25={params['vdd25']}

* SUPPLIES
V25 vdd25 0 {{vdd25}}

* BIAS
Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb vcm vcmp vcmn vdd25 0 bgr
* the bias inputs this bench does not hold, each a diode device
XDcp icp_ref icp_ref 0 0 sg13_hv_nmos w=5u l=1u
XDugbp ib_ugbp ib_ugbp 0 0 sg13_hv_nmos w=6u l=1u
XDugbn ib_ugbn ib_ugbn 0 0 sg13_hv_nmos w=6u l=1u
XDcmfb ib_cmfb ib_cmfb 0 0 sg13_hv_nmos w=6u l=1u

* CONTROL PAIR AND CODES
Bvd vd 0 {windows.level([vd for _, vd in plan])}
Bvcp vcp_source 0 V = V(vcm) + V(vd)/2
Bvcn vcn_source 0 V = V(vcm) - V(vd)/2
Rvcp vcp_source vcp {LINE_R}
Rvcn vcn_source vcn {LINE_R}
Cvcp vcp 0 {LINE_C:g}
Cvcn vcn 0 {LINE_C:g}
{codes}
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Vpd pd 0 0

* RING AND ITS LOADS
Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vbg ib_ring pd vdd25 0 ring
Xdiv2a op0 on0 d2p d2n ib_div2a pd vdd25 0 div2
Xdiv2b d2p d2n d4p d4n ib_div2b pd vdd25 0 div2
Xoutbuf op1 on1 clk_p clk_n ib_outbuf pd vdd25 0 outbuf
Cload_p clk_p 0 100f
Cload_n clk_n 0 100f
Rload_d4p d4p vdd25 100k
Rload_d4n d4n vdd25 100k
Ikick 0 op0 PULSE(0 200u 10p 10p 10p 100p 1)
{seed.ic_line(held, "xbgr", dict(vcm="vcm", vcmp="vcmp", vcmn="vcmn"))}
.option method=trap rshunt=1e12
.save v(op0) v(on0)
.control
tran 1p {windows.stop_time(len(plan)):.5e} 0 4p
wrdata {output} v(op0) v(on0)
.endc
.end
"""


def sweep(ctx, points, held, stop=None, name="bands"):
    """Frequency in Hz for each (band, vd) of points, from one ngspice run; held is bgr's seed.
    stop, the length of the former bench's run per point, is taken from the callers that still pass
    it and not used, because every point is held for windows.WINDOW."""
    plan = sorted(set(points))
    if not plan:
        raise measure.MeasureError("no (band, vd) point to measure")
    output = f"{name}.txt"
    ngspice.run(deck(ctx, plan, held, output), ctx.folder, name=name)
    time, (plus, minus) = ngspice.read_wrdata(ctx.folder / output, 2)
    try:
        found = windows.frequencies(time, plus, minus, len(plan))
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from error
    return dict(zip(plan, found))
