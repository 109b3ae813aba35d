* Bench harness of the RAMPEX top-level decks (included by each; not a cell of the IP): the stimulus of
* benches/stimulus.spice, rampex as the device under test, and its outputs loaded by 0.5 pF each (the
* next stage).
.include stimulus.spice
Xdut vinp vinn vctlp vctln voutp voutn iref vdd 0 rampex
Clp voutp 0 0.5p
Cln voutn 0 0.5p
