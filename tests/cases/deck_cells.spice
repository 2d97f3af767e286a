* the four leaf cells as empty stand-ins for the deck tests
.subckt klaro_ref vbp gate vbe vr vtb en vdd vss
.ends klaro_ref
.subckt klaro_amp output minus plus vtb en vdd vss
.ends klaro_amp
.subckt klaro_core vin vref vbp trim0 trim1 trim2 trim3 trim4 p4 p5 n4 n5 vdd vss
.ends klaro_core
.subckt klaro_restore a b y vdd vss
.ends klaro_restore
