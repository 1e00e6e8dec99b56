"""The ring's frequency against band and vd, with its bias from bgr and its real loads."""

from . import measure, ngspice, seed

SETTLE = 3e-9


def band_levels(band, vdd):
    """Logic levels of band2..band0 for a band code."""
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} is outside 0..7")
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(3)]


def deck(ctx, stop, held):
    params = ctx.params()
    return f"""* ring band sweep
.include {ctx.header}
.include {ctx.netlist}
.param vdd25={params['vdd25']}

* SUPPLIES
V25 vdd25 0 {{vdd25}}
V12 vdd12 0 {{vdd}}

* BIAS
Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb vcm vcmp vcmn vdd25 0 bgr
* stand-in loads of the bias outputs this bench does not use
Rload_icp icp_ref 0 45k
Rload_ugbp ib_ugbp 0 36k
Rload_ugbn ib_ugbn 0 36k
Rload_cmfb ib_cmfb 0 36k

* CONTROL PAIR AND CODES
Vvd vd 0 0
Bvcp vcp_source 0 V = V(vcm) + V(vd)/2
Bvcn vcn_source 0 V = V(vcm) - V(vd)/2
Rvcp vcp_source vcp 1k
Rvcn vcn_source vcn 1k
Vband0 band0_source 0 0
Vband1 band1_source 0 0
Vband2 band2_source 0 0
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Vpd pd 0 0
Vbypass bypass 0 0

* RING AND ITS LOADS
Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 bypass ib_ring pd vdd12 vdd25 0 ring
Xdiv2a op0 on0 d2p d2n ib_div2a pd vdd25 0 div2
Xdiv2b d2p d2n d4p d4n ib_div2b pd vdd25 0 div2
Xoutbuf op1 on1 clk_p clk_n ib_outbuf pd vdd25 0 outbuf
Cload_p clk_p 0 100f
Cload_n clk_n 0 100f
Rload_d4p d4p vdd25 100k
Rload_d4n d4n vdd25 100k
Ikick 0 op0 PULSE(0 200u 10p 10p 10p 100p 1)
Bdiff diff 0 V = V(op0) - V(on0)
{seed.ic_line(held, "xbgr", dict(vcm="vcm", vcmp="vcmp", vcmn="vcmn"))}
.option method=trap rshunt=1e12
"""


def sweep(ctx, points, held, stop=14e-9, name="bands"):
    """Frequency in Hz for each (band, vd) of points, from one ngspice run; held is bgr's seed."""
    params = ctx.params()
    lines = [deck(ctx, stop, held), ".control"]
    for index, (band, vd) in enumerate(points):
        for bit, level in enumerate(band_levels(band, params["vdd"])):
            lines.append(f"alter vband{bit} = {level}")
        lines.append(f"alter vvd = {vd}")
        lines.append(f"tran 1p {stop} 0 4p")
        lines.append(f"wrdata {name}_{index}.txt v(diff)")
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", ctx.folder, name=name)
    found = {}
    for index, point in enumerate(points):
        time, (diff,) = ngspice.read_wrdata(ctx.folder / f"{name}_{index}.txt", 1)
        try:
            found[point] = measure.frequency(time, diff, 0.0, start=SETTLE)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band {point[0]} at vd = {point[1]} V: {error}") from error
    return found
