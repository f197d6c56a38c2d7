.option method=gear reltol=1e-3 pivrel=1e-2 klu

* Breakpoints every 0.25 ns from 4 to 10.5 ns after each rising clock edge, where phase 1
* crosses half the supply and the comparator regenerates at every corner. ngspice never steps
* across a breakpoint and restarts at a tenth of the spacing after each one, so the StrongARM
* regenerates under steps of at most 0.1 ns. Elsewhere the step follows the truncation error
* at the default tolerance. The records narrow this window to their corner (strobe_window.inc),
* and the startup deck widens it to 24 ns for the late strobes of its supply ramp.
* KLU factors the matrix in 60 % of the time of the default solver and takes the same steps.
* It breaks .noise, so only the whole-modulator benches use it.
vstrobe strobe_steps 0 pwl(0 0
+ 4n 0 4.25n 0 4.5n 0 4.75n 0 5n 0 5.25n 0 5.5n 0 5.75n 0 6n 0
+ 6.25n 0 6.5n 0 6.75n 0 7n 0 7.25n 0 7.5n 0 7.75n 0 8n 0 8.25n 0
+ 8.5n 0 8.75n 0 9n 0 9.25n 0 9.5n 0 9.75n 0 10n 0 10.25n 0 10.5n 0
+ {period} 0) r=0 td={period/2}
