* Feedback divider, ckin divided by 8 + 4*m[2] + 2*m[1] + m[0]

.subckt fbdiv vdd vss ckin m[3] m[2] m[1] m[0] fb

* MODULAR 2/3 CHAIN
* m[3] is the weight 8 that the chain always gives, so it is not wired. Codes 13 to 15
* divide by 13 to 15 and codes 0 to 7 divide by m + 8.
xcell0 vdd vss ckin c1 mod1 mod0 m[0] div23
xcell1 vdd vss c1 c2 mod2 mod1 m[1] div23
xcell2 vdd vss c2 fb vdd mod2 m[2] div23

.ends
