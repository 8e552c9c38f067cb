* ------------------------------------------------------------------
* crlf.spice  Line ends and no final newline kept
* ------------------------------------------------------------------

.subckt crlf A B
Xcell A B VSS plain
.ends