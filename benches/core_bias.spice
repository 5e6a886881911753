* supplies, reference and bias of the core benches, the feed enabled so the pr gate keep-alive is off
Vdd vdd 0 {vdd}
Vstim vstim 0 {vstim}
* reference through a bench mirror, which cannot pull the pin below ground
Iref 0 iref_in 1u
XREF iref iref_in 0 bench_reference
Vfeed_en feed_en 0 {vdd}
XBIAS iref vbpc vcn vcp din prg feed_en vdd vdd vstim 0 bias
