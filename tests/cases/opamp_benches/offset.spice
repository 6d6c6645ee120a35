* Op-amp stand-in with an input offset

* The test sets offset and offset_gain with .param lines.

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Shift the positive input by the offset and amplify
Voffset ip inp {offset}
Eamp out vss ip inn {offset_gain}

.ends
