.subckt bias nbias vdd vss

R1 vdd nbias {100k*rscale}

* 2 fins at 40 nm, one unit of the integrator legs
Ndiode nbias nbias vss vss nmos_rvt nfin=2 l=40n

Cnbias nbias vss {cwire}
.ends
