.subckt butro vdd vss iref en pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 acq5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

xbias vdd iref vbp vss bias
xbank vdd vr vbp pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 acq5 vss bank
xenable en vr vrn park parkb enb vdd vss enable
xcore ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vr vrn park parkb enb vdd vss core
.ends
