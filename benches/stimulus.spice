* Bench stimulus of the RAMPEX top-level decks (included by benches/harness.spice, and by decks that
* place their own device under test; not a cell of the IP): the drive of benches/drive.spice (Iref,
* control and signal sources through their real impedances) and a replica control path: a bias, a v2i
* and a polysyn on their own supply vddr and their own Iref source, driven by the same bench voltages
* through their own 10 kOhm; ixp and ixn pass through 0 V sources Vrxp and Vrxn, so
* x = (i(Vrxp) - i(Vrxn))/Iref_r. The replica polysyn's four outputs go into stand-in diodes
* (nfet_01v8_lvt 8/2, the size of an input diode), all on vddr.
.include drive.spice
* replica control path
Vddr vddr 0 {vdd}
Irefr vddr irefr 5u
Rrefr vddr irefr 10meg
Rrcp sp rvctlp 10k
Rrcn sn rvctln 10k
Xrb irefr rib_v2i rib_poly rib_core rnc1 rnc2 vddr 0 bias
Xrl1 rnc1 rnc1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrl2 rnc2 rnc2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrv rvctlp rvctln rib_v2i rixp rixn vddr 0 v2i
Vrxp rixp rixp2 0
Vrxn rixn rixn2 0
Xrp rixp2 rixn2 rib_poly rn1 rd1 rn2 rd2 vddr 0 polysyn
Xrl3 rn1 rn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrl4 rd1 rd1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrl5 rn2 rn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrl6 rd2 rd2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrl7 rib_core rib_core 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
