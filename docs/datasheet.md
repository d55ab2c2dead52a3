# karlrx datasheet (first cut)

Forwarded-clock LVDS receive slice: eight data pairs and one clock pair at
1.6 Gb/s per pair, 800 MHz forwarded clock sampled on both edges, SKY130,
1.8 V ± 5 %, -40 to 125 °C. This first cut holds one data lane and the clock
path in schematic transistors; the logic, the margin model and the drawn
sampler are not built yet (see the pending list). Every figure below names
the run that made it.

## Pins (one data lane and the clock path)

| pin | direction | description | range |
|---|---|---|---|
| INP, INN | in | LVDS data pair (per lane), 100 Ω terminated on chip | CM 1.0-1.4 V, 200-700 mVppd |
| CKP, CKN | in | LVDS forwarded clock pair, 800 MHz, 100 Ω terminated on chip | CM 1.0-1.4 V |
| IREF | in | reference current, sunk by the bench from the pin | 100 µA |
| S0..S5 | in | strobe delay code, binary, S0 LSB (from the logic) | CMOS 0 / VDD |
| D0..D4 | in | deskew code of the lane, binary, D0 LSB | CMOS 0 / VDD |
| Q0..Q7 | out | deserialised word, Q0 the earliest bit; changes after WCK rises, read on WCK's falling edge | CMOS |
| WCK | out | word clock, 200 MHz, CKS / 4 | CMOS |
| LD | internal | word-phase marker from div4 to every lane | CMOS |
| VDD, VSS | supply | 1.71-1.89 V, with a 90 mV droop allowed | |

## Port of the published receiver

The receiver follows *1.0 Gbps LVDS transceiver design for LCD panels*
(section 2.2, figures 9 and 10), built at 0.25 µm and 2.5 V. What changed,
and why:

| part | original | karlrx | reason |
|---|---|---|---|
| preamp input pair | NMOS pair of the 0.25 µm process | nfet_01v8_lvt pairs (W=24 L=0.35) | a 1.2 V input common mode leaves little headroom at 1.8 V; the low threshold keeps the tails in saturation at 1.0 V input CM and VDD - 90 mV |
| preamp loads | current-mirror loads referenced to the supply | pfet_01v8_lvt mirrors with resistive loads and a small common-mode loop referenced to NBIAS | an output CM that follows VDD would leave the latch input stage out of its range (design review R8); 0.95-1.15 V held at every corner |
| supply rejection | noise-rejecting regulator (bandgap + op-amp) feeding 2.5 V | none | the specification drops the regulator: rejection comes from the differential preamp and from clock and data delays that track the supply together |
| latch clocking | one latch per bit, full-rate clock | latch_e and latch_o on both edges of the 800 MHz clock (half rate) | 1.6 Gb/s from an 800 MHz forwarded clock |
| latch outputs | current-source inverters to 2.5 V swing | the same current-source inverters (lvt pfets, NMOS mirrors) to 1.8 V, with mirror nodes cleared in the track phase | full-swing CMOS for the deserialiser; clearing stops a large previous bit from holding the mirror (design failures, latch) |
| clock receiver | not in the original | the same preamp (two in parallel) with a two-stage self-referenced inverter buffer | the forwarded clock needs the same front end; the buffer's trip point follows the preamp's CM so droop and offset do not become duty error (R1, R2) |

## Parameters

<!-- results: begin -->
<!-- results: end -->

The model's margins at -40 and 125 °C come with the margin model (pending).
