* drawn ground return
.subckt ground_return a b
.param l=10p

* via stack and strap
* 5 pH a via stack plus 0.4 pH/um of strap; 50 mohm per 5 pH of Metal5 and TopMetal
Lreturn a mid {l}
Rreturn mid b {l/5p*0.05}
.ends ground_return
