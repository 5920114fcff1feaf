* ------------------------------------------------------------------
* buffers.spice  the three drawn output buffers
* ------------------------------------------------------------------

* Each output has its own drawn cell, because a drawn cell is compared with
* one subcircuit and the three differ in size.
.subckt sf_buffer_lp vdd vss in out ibias pd
xbuf vdd vss in out ibias pd sf_buffer fingers=32 follower=16  $ 40 uA, wide for the follower noise that the dynamic range needs
.ends sf_buffer_lp

.subckt sf_buffer_bp vdd vss in out ibias pd
xbuf vdd vss in out ibias pd sf_buffer fingers=88 follower=16  $ 110 uA, keeps the trim's peak reading within 0.1 %
.ends sf_buffer_bp

.subckt sf_buffer_hp vdd vss in out ibias pd
xbuf vdd vss in out ibias pd sf_buffer fingers=32 follower=8   $ 40 uA, pole near 70 MHz, 5 times the top fo
.ends sf_buffer_hp
