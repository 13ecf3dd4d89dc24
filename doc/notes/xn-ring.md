# xn rings for hundreds of microseconds after power-up (design review R8)

Seen in benches/startup.sp (schematic, signoff sim, tt / ss / ff): after the 10 us supply ramp,
xn rang rail to rail at 74.6 kHz (85 kHz at ff) while xp, pip, vcmfb and the CMFB sense node
stayed put (sense under 1 mV, vcmfb about 1 mV peak to peak from 100 us on). The sense ladder's
middle node rang with xn. outn - (2 vcmd - outp) still swung 185 / 20 / 1879 mV peak to peak at
300-400 us. At tt it decayed with tau ~ 90 us; at ff it barely decayed. It was the same at 0,
+10 pA and +100 nA. A 100 mV command step (benches/cmstep.sp) started it again: the outputs'
common mode went +-1.4 V, 700 % of the step. The supply row averages it away, and cmfb_pm saw
one crossing, at 5.2 MHz.

Cause: the sense network, not the amplifier. Each 12 MOhm rppd side has 2.2 pF to the substrate
along its length, and the 0.1 pF bypass cap bridges that whole RC line. Above the line's corner,
the current the line delivers into the sense node lags by more than 90 deg, while the cap's
current leads by 90 deg. Near 75 kHz the two cancel, so the xn -> sense transfer admittance has a
pair of complex zeros there, a bridged-T notch. The common-mode loop holds the sense node, and
its gain is still high at 75 kHz (its crossover is at 5 MHz), so it puts closed-loop poles on
those zeros. That gives xn a mode of its own, which the loop can neither see (sense does not
move) nor damp. The clamp holds xp, so the mode shows on xn alone. Runs:

- ac, a current into outn at the +100 nA operating point (scratch): |Z(outn)| peaks at 75.0 kHz,
  10.4 times its 1 kHz value, with Q 21.7 (85 times at 86 kHz at ff). Over the same range
  |Z(sense)| stays at ~1.2 kOhm.
- The network alone, sense held: |y21| falls to 3 % of its low-frequency value at 75.9 kHz
  (0.4 % at ff).
- Zeros from the network's nodal matrix: 74 kHz, Q 18.6. With each rppd piece cut into 2 or 4
  (closer to the drawn serpentine), they move into the right half plane (Q 13, 9), so silicon
  could oscillate outright.

Fix (netlist/cmfb.sp):

- Bypass caps of 0.7 pF a side, a third of the line's capacitance. The zeros' Q falls to 0.75,
  and stays there with finer pieces. y21 has no notch, and |Z(outn)| peaks at only 1.4-1.6 times
  its 1 kHz value, at 35-45 kHz.
- The sense node's 3 pF to vss becomes 21 pF to vcmd. This keeps the outputs-to-sense ratio at
  high frequency near 1/16 (the loop's crossover), and it carries a command step straight onto
  the sense node. With 21 pF to vss, the outputs railed on every 10 us edge (scratch run).

| run | figure | tt | ss | ff |
|---|---|---|---|---|
| startup.sp | settle_us (before: 1000, never) | 59.3 | 58.3 | 49.8 |
| | ring_mv (before: 185 / 20 / 1879) | 8e-5 | 1e-4 | 5e-5 |
| cmstep.sp | overshoot_pct (before: 717 / 754 / 704) | 106 | 101 | 110 |
| | settle_us (before: 1000) | 44.1 | 49.3 | 38.6 |
| loop.sp | cmfb_pm, deg (before: 54.3 / 53.4 / 55.9) | 62.2 | 62.4 | 62.4 |
| | cmfb crossover, MHz (before: 5.2 / 5.5 / 4.7) | 3.2 | 3.2 | 3.1 |
| | pm_10p / pm_100n, deg | 89.8 / 86.3 | 86.2 / 83.0 | 95.5 / 91.5 |

The common-mode loop's gain margin went from 17.5-17.9 dB to 23.7-24.0 dB (scratch loop.sp).
Adm, Gcm and the supply current are unchanged (benches/ota_ac.sp, benches/supply.sp).

The price:

- 15,000 um^2 of MIM, which can sit over the resistor arrays.
- Noise of 0.92 / 1.01 / 0.90 pA (before: 0.76 / 0.77 / 0.79). The CMFB pair's noise reaches
  outn through the sense network's lower corner, now 1.2 kHz instead of 7 kHz; 14 pF instead of
  21 pF gives 0.84 pA but 55 deg.
- The OTA's open-loop unity-gain frequency falls from 149 to 87 MHz, because Cc loads the outputs.

The common mode still overshoots a 10 us command edge by about 100 %, with no ring. The lines'
own capacitance has to be charged through the outputs; with 1 pF bypass caps it is still 81 %.

Waveform read after the fix, benches/protocol.sp at ff (schematic with the extracted input pair,
signoff sim of commit e4bd286, reading and true current written out by a scratch copy of the deck):
before it, the reading swung between -0.09 and +1.33 V at ~83 kHz for more than a millisecond
after each command step; now it crosses from -0.43 V to +0.62 V within 40 us of the +100 mV step
and has no turning point from 0.2 ms to 1.2 ms after either step (the current decays with the
cell's own tau), and the row reads 2.73 %.
