* Bench drive of the RAMPEX top-level decks (included by benches/stimulus.spice, and by the model bench's
* transistor-law deck, which takes x from elsewhere; not a cell of the IP).
* - the device under test is placed by the including file, on vdd (the deck defines the Vdd source); Iref
*   5 uA from a source on vdd with 10 MOhm in parallel (its current counts in vdd);
* - control: vctlp, vctln = 0.9 V +/- vd/2 from the bench, each through 10 kOhm with 10 ns edges where
*   stepped (the deck sets Vd);
* - signal: vinp, vinn = 0.9 V +/- vs/2, each through 500 Ohm (the deck sets Vs);
* - outputs: loaded by the including file (0.5 pF each to ground, the next stage).
Iref vdd iref 5u
Rref vdd iref 10meg
Vcm cm 0 0.9
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rcp sp vctlp 10k
Rcn sn vctln 10k
Vic cmi 0 0.9
Eip sip cmi vs 0 0.5
Ein sin cmi vs 0 -0.5
Rip sip vinp 500
Rin sin vinn 500
