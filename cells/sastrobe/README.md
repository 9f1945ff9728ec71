# sastrobe — the latch SA's strobe timing (a delay chain from WL)

`sastrobe.spice`, subckt `sastrobe WL SAE VDD VSS`:

| port | dir | meaning |
|---|---|---|
| WL | in | the selected word line (in an array: the word-line enable of the selected row); loads it with one small inverter (0.30/0.60 µm) |
| SAE | out | the latch strobe (`latchsa` pin SAE): rises six inversions after WL rises, falls the same delay after WL falls; drives the word's 8 latches (~33 fF) |
| VDD / VSS | supply | 1.2 V ± 10 % |

Chain: I0 (0.30/0.60, L 0.13) → D1, D2, D3 (n 0.30 / p 0.30 µm, L 0.40 µm: the delay) → B1 (0.6/1.2) → B2
(2/4 µm, 2 fingers) → SAE. Every device is a kit device, so the chain carries its own mismatch in the MC.

## Sizing (the argument, numbers in `reports/latch_vs_nsrsa.txt`)
The strobe must come late enough that the **weakest cell** of the array has put more than the latch's
**3σ input offset** across BL/BLB, at the **worst corners** (ss: 1.08 V, 125 °C, and ss_cold: 1.08 V, −40 °C),
even if the strobe comes **15 % of its delay early**:

- weakest cell: both devices of the read path (access and pull-down) at +4σ of V_T at once
  (`benches/column_strobe.cir`, `bitcell_wk`); its read current is 4.6–4.7σ below the mean of a 400-sample
  read-current MC at ss/ss_cold (`benches/bitcell_iread.cir`), about one cell in 500 000;
- 3σ offset: |mean| + 3σ of a 40-sample MC of the latch alone (`benches/latchsa_offset.cir`); the extracted
  latch has a systematic offset of about −30 mV (see below), so its 3σ offset (80–97 mV) sets the strobe,
  not the schematic's (55–60 mV);
- 15 % timing margin: the strobe's own variation (3σ of t_sae in the column MC: 3.9–5.2 % of t_sae) plus
  ~10 % for tracking error between a logic delay chain and the bitcell discharge that the corners do not
  cover (local supply droop, temperature gradient between strobe and array);
- the column: the extracted bitline load (`bitcell_blcap`), 127 leaking cells of the worst data for each
  read, the NSR-SA and write driver on the line, the protocol of `obra::protocol`.

With L = 0.40 µm the margin left at ss_cold (the binding corner: the chain speeds up in the cold more than
the cell does) is about 11 mV; at L = 0.35 µm it would be gone. At tt and ff the strobe then comes about
twice as late as the weakest cell needs: the tracking cost the paper charges to a conventional SA.

## Not done
- No layout: the extracted column runs use this schematic (said in the report).
- The extracted latch's systematic offset (−22 to −35 mV over the corners; nominal −29 mV at ss) comes
  from its layout: SAE couples 0.20 fF to S and 0.04 fF to SB (the SAE poly contact sits next to the S
  jog); moving the contact midway shorts SAE to the core VDD strap, so the fix needs a re-route of the
  latch (not done here). A balanced latch would let the strobe come earlier.
