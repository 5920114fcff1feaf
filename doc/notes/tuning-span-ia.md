# Tuning span missed at code 0 with IA of 45 units

The first whole-filter runs at tt (`signoff sim signoff/donquad.toml tuning --corner tt`
and `range`) gave fo at code 0 of 2.709 MHz in the low range and 5.481 MHz in
the high range, against limits of 2.7 and 5.4 MHz. fo at code 63 was 7.53 MHz,
above the 7.3 to 7.5 MHz aimed at, and the range ratio at code 32
was 2.022.

The cause was IA. With 45 DAC units (22.5 uA) Km was about 2 % too high for the
capacitors as built, so the whole span sat high. The ratio of the span itself
(2.78 from code 0 to code 63) was already larger than the 2.67 needed. The
range ratio was high because the trim part of the switched capacitor was sized
for 0.2 pF of outside parasitic, more than the node carries.

IA was raised to 48 units (24 uA), which centres the span (2.629 and 7.370 MHz
in the low range, 5.261 and 14.736 MHz in the high range, each about 2.5 %
inside its limit). The trim unit of cap_bank was cut from 11.5 um to 9.4 um on
a side, which gives a range ratio of 2.000 at tt. A step of one IA unit moves
fo by about 1 %.
