* Test input of benches/loopgain.py (not IP): the loop of loopgain_cell_ro.spice opened at the amplifier's
* output pin (ro's second pin, which drives the net o), read with 'drives'.
*@cell loopcell
*@loop fbo xa.ro 2 drives
*@points p0
.include @CELLS@
.include @OPENED@
xdut out ly lx @OPEN@
rout out 0 1meg
Vinj lx ly dc 0 ac 1
Iinj 0 ly dc 0 ac 0
.control
ac dec 20 1 1e9
wrdata @DIR@/lg_@LOOP@_p0_v.txt v(lx) v(ly)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 1e9
wrdata @DIR@/lg_@LOOP@_p0_i.txt i(vinj)
.endc
.end
