# hdac: the carry from code 63 to 64 fell to nothing at ff and -40 C

With the helper at three times its former size, the helper bench at ff and -40 C stopped on "band 0: code 64 is not faster than code 63" (`signoff sim signoff/brume.toml helper --corner ff --at temp=-40` on 73585d3). The steps in band 0 read 227.1 ppm at code 0, -0.1 ppm at code 63 and 19.9 ppm at code 255, where one count there is worth about 220 ppm.

Cause: a thermometer segment gives less than the 64 counts its fins promise. Its unit devices carry 32 times the current of one fin of their switches, against at most 16 for the binary units, and some segments switch through two or three devices in series, so the segment's unit devices see less drain voltage. Operating points of hdac alone into the helper's input diode (a scratch deck outside CI) put the carry from 63 to 64 at 0.06 of a count at ff and -40 C, 0.14 at tt and -40 C, 0.15 at ff and 125 C and 0.30 at ss and 125 C, and the same on the DAC as it was before it was made four times wider. So the carry was always this close at ff and -40 C, and the bench's few ppm of error put it either side of zero.

Fix: each segment's unit device has one fin more than its 64 counts (257 fins against 4 a count). The same operating points then give a carry from 63 to 64 of 0.30 to 0.54 of a count and from 255 to 256 of 0.59 to 0.93 over tt, ss and ff at both temperature ends, so every carry stays positive and below the step at code 0, which is the largest.

The helper bench at ff and -40 C then reads 227.2 ppm at code 0, 50.2 ppm at code 63 and 64.8 ppm at code 255 in band 0 (`signoff sim signoff/brume.toml helper --corner ff --at temp=-40` on ff3d040).
