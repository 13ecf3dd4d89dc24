# Output common mode 10 mV low, Gcm 0.37 mS

Seen in benches/ota_ac.sp (schematic, tt and ff): with sinks 48u/4u (12x the CMFB diode) and a
CMFB pair of 40u/1u, the outputs' common mode sat 6-10 mV below vcmd and Gcm was 0.39 mS at tt
and 0.36 mS at ff, under the plan's 0.4 mS (dcm = (I/2)/Gcm enters the reading).

Cause: Gcm = I_sink (gm/Id)_cmfb / 2 does not depend on the CMFB current, only on the sink
current and on how weakly inverted the CMFB pair is; the 40u/1u pair ran at gm/Id ~ 16. And the
sink ratio forgot that the trim DAC also sinks ~2 uA from each folding node, so the sinks had to
carry 46 uA, not 48 or 50: the CMFB loop made up the difference with a common-mode error.

Fix: CMFB pair 100u/1u (gm/Id ~ 22), sinks 46u/4u (11.5x). Gcm 0.47 / 0.50 / 0.43 mS and a
common-mode error of 3-4 mV at tt / ss / ff (benches/ota_ac.sp, schematic). The constant part
of the error falls into Is in the two-point fit; its drift with temperature does not.
