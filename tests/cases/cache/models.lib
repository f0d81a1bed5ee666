* Model library with two sections

* Typical
.lib tt
.include tt/params.spice
.include "shared.spice"
.endl tt

* Fast
.LIB ff
.inc 'ff/params.spice'
.include shared.spice
.ENDL ff

