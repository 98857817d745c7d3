# BL and WL pin labels swapped (an asymmetric cell's two inputs exchanged).
proc relabel {x1 y1 x2 y2 text} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select area label
    setlabel text $text
    select clear
}
relabel 0.08 0.99 0.26 2.87 TMPPIN
relabel 2.11 1.36 2.29 2.87 BL
relabel 0.08 0.99 0.26 2.87 WL
