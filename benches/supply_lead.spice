* ------------------------------------------------------------------------------
* supply_lead.spice: the stated supply lead, a bond wire
* ------------------------------------------------------------------------------

.subckt supply_lead a b
* 1 nH, Q = 10 at 4 GHz from rp1 alone, so the DC loss is rs1's
l1 a m 1n
rp1 a m 251
rs1 m b 0.05
.ends supply_lead
