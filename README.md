# ENKOR

ENKOR is one column of an X-ray flat-panel readout chip, in IHP SG13G2 on sg13_hv devices at 3.3 V. A current-mediated amorphous-silicon pixel drives the column with a DC pedestal of 0.2 to 1.2 uA and a signal near 1 nA. The channel holds the column at a virtual ground and sinks the pedestal there with an on-chip 7-bit current DAC, so the 10 pF integrator sees only the signal and what is left of the pedestal. At power-up a successive-approximation search trims the DAC during a dark read, from the sign of the integrator's ramp. The main figure is the pedestal left after calibration, at most 15 nA at every corner.

```
 pixel (bench)          +------------------ cap_cmim 10 pF -------------------+
 Ipedestal + Isignal    |  +--------------- reset switch (RSTH) --------------+
 20 pF, 5 kOhm    COL   |  |                                                  |
 ---------------------+-+--+-- INN                                            |
                      |        ota >--------------------------------+---------+-- INT
                      |  VREF --- INP                               |         |
                      |                          comparator <-------+         +--> buffer --> OUT
                      +-- dac_array <-- VBN, VCAS (bias <-- IBIAS)       |
                             ^ T6..T0 B3..B0 H          CMP_CLK, CMP      |
                             |                                            v
                      level_up x 14  <---- enkor_cal (VDDD) ----> level_down
```

The analog supply VDDA is 3.3 V (3.0 to 3.6 V), the logic supply VDDD is 1.2 V (1.08 to 1.32 V), and VREF is 1.5 V. The DAC has seven thermometer segments of 16 units for the three MSBs and binary groups of 8, 4, 2 and 1 units for the four LSBs. Each 10 nA unit is four 0.6 um x 10 um hv NMOS in series under its own cascode, and a segment is switched at its cascode gates. A half-LSB cell (H) is switched on after the search, so the truncating search leaves a residual centred on zero.

## Blocks

| Cell | File | Function |
|---|---|---|
| ota | ip/ota.spice | two-stage Miller OTA, PMOS input pair, rppd nulling resistor, 60 uA |
| integrator | ip/integrator.spice | ota, 10 pF cap_cmim feedback, hv NMOS reset switch with a charge-cancelling dummy |
| dac_array | ip/dac_array.spice | 127 units and the half-LSB cell, 692 devices, typed out by tools/gen_dac_array.py |
| bias | ip/bias.spice | IBIAS mirrors for the OTA and buffer, reference diode of 254 unit areas for VBN, cascode level VCAS |
| comparator | ip/comparator.spice | hv StrongARM with SR latch, compares INT with VREF |
| buffer | ip/buffer.spice | PMOS source follower with its n-well on OUT, cascoded current source, 50 uA |
| level_up, level_down | ip/level_up.spice, ip/level_down.spice | VDDD to VDDA and VDDA to VDDD shifters |
| enkor_core | ip/enkor_core.spice | the analog channel, parent of all cells above |
| enkor_cal | rtl/enkor_cal.sv | search, code decoder, reset and line sequencing (SystemVerilog) |

The port list of enkor_cal follows the architecture, with one input added. A rising edge of line_start (synchronised to the 200 kHz clock) begins each line after calibration with 2 cycles of reset, so the panel controller changes rows only while RST is held. A search starts only on a synchronised rising edge of cal_start, and RST is held from rst_n until the first trial.

## Results

RESULTS_TABLE

## Running it

You need the tools of this machine on PATH: ngspice 45 with its XSPICE code models and d_cosim for Icarus, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is on the list of open items in signoff/pending.

Set up and run the main job, the calibration bench at the typical corner:

```
python3 -m pip install numpy scipy pytest && make bench BENCH=calibration CORNER=tt
```

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `make pending` prints the open items. CI runs `.ci/run`, which installs the Python packages, builds the logic, runs the tests and then `signoff run` on every configuration in signoff/.

## Run time

RUNTIME_TEXT
