* emmpipe stage residues at each decision, three stages and the flash
.param vrefl_level=0.3 period=50n ncycles=1000 start=612n stop=1772n
.include ../circuits/stage.spice
.include ../circuits/flash.spice
.include board.inc
ven en 0 PWL(0 0 20n {vddd})

* stage 1 input above vrefl, one level a cycle, changed just after the clock rises while stage 1 amplifies
* The coarse levels give each decision of every stage at least two inputs. The fine levels step
* across the upper threshold in 0.2 mV between far levels, so that some decisions come late at ss_cold.
* Steps of 0.1 mV took eight more cycles, and 0.2 mV still leaves a level within 0.1 mV of any trip
* in the sweep.
vbase base 0 {vrefl_level}
vlevel drive base PWL(
+ 0n 4m 50n 4m 50.1n 20m 100n 20m 100.1n 36m 150n 36m 150.1n 52m 200n 52m 200.1n 60m
+ 250n 60m 250.1n 68m 300n 68m 300.1n 76m 350n 76m 350.1n 84m 400n 84m 400.1n 96m 450n 96m
+ 450.1n 108m 500n 108m 500.1n 124m 550n 124m 550.1n 120m 600n 120m 600.1n 79.6m 650n 79.6m 650.1n 10m
+ 700n 10m 700.1n 79.8m 750n 79.8m 750.1n 120m 800n 120m 800.1n 80.0m 850n 80.0m 850.1n 10m 900n 10m
+ 900.1n 80.2m 950n 80.2m 950.1n 120m 1000n 120m 1000.1n 80.4m
+ ) td={start}
* output resistance of the sample-and-hold in transfer
rdrive drive sh 500

* the cells around the stages
xclock vddd 0 clk en p1 p1e p2 p2e run p1eb p2eb clkgen
xbias vdda 0 en vbp vcp vcn bias
xladder vrefh vrefl l2 l3 l4 l5 l6 en 0 ladder

* three stages and the flash as in the channel
xstage1 vdda vddd 0 sh r1 vrefh vrefl l3 l5 s1_1 s1_0 p2 p2e p1 p2eb vbp vcp vcn stage
xstage2 vdda vddd 0 r1 r2 vrefh vrefl l3 l5 s2_1 s2_0 p1 p1e p2 p1eb vbp vcp vcn stage
xstage3 vdda vddd 0 r2 r3 vrefh vrefl l3 l5 s3_1 s3_0 p2 p2e p1 p2eb vbp vcp vcn stage
xflash vdda vddd 0 r3 l2 l4 l6 f2 f1 f0 p1eb vbp flash
xwsh sh 0 cparasitic c=15f
xwr1 r1 0 cparasitic c=10f
xwr2 r2 0 cparasitic c=10f
xwr3 r3 0 cparasitic c=10f

* At tt, reltol 3e-4 with a 0.5 ns step gave residues within 0.13 mV of reltol 1e-4 with 0.1 ns. One decision
* of stage 3, 0.1 mV from its threshold, went the other way, with both residues within 0.2 mV of the ideal.
* reltol 1e-3 stopped in the 5 ns supply ramp that the board had then.
.option reltol=3e-4
.tran 0.5n {stop}
.control
save v(clk) v(p1) v(p2) v(vrefh) v(vrefl) v(sh) v(r1) v(r2) v(r3) v(s1_1) v(s1_0) v(s2_1) v(s2_0) v(s3_1) v(s3_0)
run
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(clk) v(p1) v(p2) v(vrefh) v(vrefl) v(sh) v(r1) v(r2) v(r3) v(s1_1) v(s1_0) v(s2_1) v(s2_0) v(s3_1) v(s3_0)
.endc
.end
