* filter: loop filter, R1 in series with C1, C2 at out
.subckt filter out c1node vdd vss r1=4.7k c1=30p c2=1p
* sized for the whole gain of both controls (5.53 GHz/V at tt near 4 GHz),
* Icp 25 uA, N 16, crossover 6.2 MHz, b = C1/C2 = 30
R1 out c1node {r1*rspread}  $ stabilising zero
C1 c1node vss {c1*cspread}  $ integrating capacitor
C2 out vss {c2*cspread}  $ ripple pole
Cw_out out vss {cwire}
Cw_c1node c1node vss {cwire}
.ends filter
