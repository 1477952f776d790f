* TOLERANCE
* With trtol at 7, reltol of 1e-3 moved codes at ss_cold by up to 2 LSB, and
* 3e-4 still moved the first code after power-down by one against the steady
* one at inputs a fraction of an LSB from an edge.
.option reltol=1e-4

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvref vref_bench 0 {vref}
rvref vref_bench vref 10

* CLOCK
* Rising edges cross mid-supply at 38.96 ns + n periods. Each bench drives
* rst_n and pd, moves them while clk is low, and releases reset at 95 ns, so
* the first frame starts at 115.9 ns.
.param period=76.923n
vclk clk_bench 0 pulse(0 {vdd} 38.46n 1n 1n 37.46n {period})
rclk clk_bench clk 50

* CONVERTER
xadc vinp vinn vref vdd 0 clk rst_n pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 valid brasar

* CODE READ-OUT
* Data hold from one valid to the next, so each code is read as valid falls.
bcode code 0 v={(v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7) + 256*v(d8) + 512*v(d9)) / vdd}
