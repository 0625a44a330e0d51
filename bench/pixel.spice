* Bench pixel and column
* SEL and EXPO are bench control levels from 0 to 1 V. Drive them with
* 1 us edges, since the row select of the panel takes that long.
.subckt pixel COL SEL EXPO params: iped=0.6u isig=1n

* pedestal and X-ray signal
Gpedestal 0 line SEL 0 {iped}
Gsignal 0 line EXPO 0 {isig}
Rpixel line 0 1G

* column line
Ccolumn line 0 20p
Rcolumn line COL 5k
.ends pixel
