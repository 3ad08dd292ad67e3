Test deck
Xdut vdd in out 0 outer
Xlv out 0 sg13g2_buf_1
.end
