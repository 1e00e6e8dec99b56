# fcount

fcount counts the rising edges of the ÷4 clock while en is high, for the band search and the
Kvco measurement. It is a 12-bit ripple counter of kit sg13g2_dfrbp_1 flip-flops behind a clock
gate, cleared asynchronously by clr. Each bit toggles on the fall of the bit below it (the rise of
its Q_N), so only the first flop runs at the clock rate.

## Design

- The clock gate is a single-phase latch, open while ck is low, followed by a kit and2. en is
  asynchronous to ck (the logic moves it just after a reference edge), and the latch holds the
  gate's enable still while ck is high, so the gated clock gck only carries whole ck pulses.
- We drew the latch from transistors instead of using the kit's latch or clock-gate cells, whose
  clock inverters toggle on every ck edge. In this latch ck only drives transistor gates whose
  outputs do not move while en is low, so the cell is static then.
- A count over a window of en high is the number of ck rises within it, ±1 for where the two en
  edges fall against ck. An en edge within a few picoseconds of a ck rise can still leave the
  latch undecided and give a short gck pulse, since the latch has no feedback to resolve it. We
  have not simulated an en edge inside that aperture.
- clr drives the RESET_B pins of all twelve flops through a kit inv_2.

## Ports

| port | function |
|---|---|
| ck | ÷4 clock (ckb of cml2cmos), 0.6 to 0.8 GHz |
| en | count enable, 1.2 V level from the logic |
| clr | high clears the count asynchronously |
| q11 … q0 | count, q0 the least significant bit |
| vdd12, vss | 1.2 V supply and ground |

## Results

The figures come from the schematic with the estimated wire loads, from benches/fcount.sp. A kit
buf_4 on its own copy of vdd12 drives a 0.8 GHz ck, and en is high for 32 reference periods
(320.0 ns), which holds 256 ck rises. The deck reads q11 … q0 as a number 6 ns after en falls,
again 13 ns later, and after a clr pulse. It runs the window at two ck phases 0.6 ns apart. The
idle figures are taken over 29 ns with en low before the window. Each output carries a 5 fF
stand-in for the logic's input.

| figure | tt | slow | fast | deck |
|---|---|---|---|---|
| count, ck phase 1 | 256 | 255 | 256 | fcount.sp |
| count, ck phase 2 | 256 | 256 | 256 | fcount.sp |
| change of the count after the window | 0 | 0 | 0 | fcount.sp |
| count after clr | 0 | 0 | 0 | fcount.sp |
| largest gck with en low | 2.1 mV | 1.5 mV | 2.0 mV | fcount.sp |
| vdd12 power with en low | −0.10 µW | −0.04 µW | −0.14 µW | fcount.sp |
| vdd12 power while counting | 109 µW | 97 µW | 124 µW | fcount.sp |

At slow the first phase reads 255. In that phase the en source edges lead the ck source edges by
0.11 ns, which is inside the latch's setup time at slow, so one end of the window lost a ck rise.
This is within the ±1 of the count. The first flop keeps up with 0.8 GHz at slow, since the
second phase reads 256.

The idle power is the net of leakage and the charge that ck couples into the supply through the
gate overlaps, so it can come out slightly negative.

## Failures

- In the bench a comparison written with > inside a let was taken by ngspice as an output
  redirection, so each bit was read as its voltage. The deck uses gt.
