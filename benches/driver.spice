* Bench logic driver
.subckt driver in out vsup vss
* 50 ohm source into a kit buffer on the bench supply
rsource in a 50
xbuffer out a vsup vss sg13g2_buf_2
.ends driver
