# ANCREL design failures

Each failure met while designing, with its cause and its fix, a few lines each. Figures are from
schematic simulations (signoff sim at the corner named), unless a line says otherwise.

## Error amplifier and trim (ancrel_ea, ancrel_trim)

- **PMOS cascode bias stuck at VDDH.** The 2.5 uA sink meant for the cascode bias vbp2 had its drain
  on an unused net, so the load cascodes were off and the output sat at the rail. Fix: drain on vbp2.
- **PMOS load cascode in triode at typical (Vsd 0.09 V).** The triode bias device left 0.52 V across
  the mirror sources. Fix: that device widened from 2 um to 8 um; the mirror sources sit at 0.26 V
  and the cascode has 0.34 V.
- **No operating point in the block bench (singular matrix).** With the logic at 0 V both input-mux
  switches were off, so inm and the Cc-Rz nodes floated. Fix: benches hold the logic at static
  levels, and the ea got two minimum-size switches that hold the Cc-Rz nodes at the class-AB replica
  gate voltages while in cal (which also removes the stale charge at the exit from cal, R8).
- **Trim span ±62 mV with a 38-unit reference diode.** Fix: 43 units, which gives ±53 to ±55 mV
  typical (trim_sweep, typ).
- **Output quiescent current 237 uA with 1/50 class-AB replicas.** Body effect and unequal drain
  voltages break the planned ratio. Fix: replicas at 1/32, set in simulation.

## Integration

- **'unknown subckt ancrel_core' in the decks.** The core wrapper is a level above the listed cells,
  so signoff does not supply it. Fix: every deck that uses the core includes ip/ancrel_core.sp.
- **Sequencer counted about 12 % fast in co-simulation.** An adc_bridge with in_low 0.4 V and
  in_high 0.8 V passes each clock edge through the unknown state, and Verilog takes 0 -> x and
  x -> 1 as two rising edges. Fix: one threshold at VDDL/2 (in_low = in_high) in the bridge into the
  sequencer (tb/inc/seq_logic.inc); BIAS then lasts 200.0 cycles as designed.
