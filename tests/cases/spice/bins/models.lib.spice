* binned model library for the bin reader
.lib tt
.include fet.spice
.endl tt

.lib ss
.include fet_garbled.spice
.endl ss
