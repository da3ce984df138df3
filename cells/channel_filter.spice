* channel_filter: the filter's top level, bias and trim around the ladder core
.subckt channel_filter inp inn outp outn trim0 trim1 trim2 trim3 trim4 vcm vdd vss
Xbias iref vdd vss bias_gen
Xdac iref trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss trim_dac
Xvcm ib8 vcm vdd vss vcm_gen
Xcore inp inn outp outn ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcm vdd vss ladder_core
.ends channel_filter
