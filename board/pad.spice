* pad: pad and ESD loading of one pin pair (bench part, not silicon).
* The specification's 200 fF of pad and ESD per pin, as a plain linear capacitor
* from each pin to the global ground node 0 (the channel's reference, as in
* board/chan.spice): a bench part, so no ESD diode nonlinearity and no series
* resistance are modelled. One instance per pair at each end of the channel
* (host end and receiver end). Ports: P N (the two pins of the pair).
.subckt pad P N
CpadP P 0 200f
CpadN N 0 200f
.ends pad
