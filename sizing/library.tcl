# Library sample sizes

# Per-finger width w and length l in um, and finger count nf
array set lib {
    n1,w  1.0   n1,l  0.15  n1,nf 1
    p1,w  2.0   p1,l  0.15  p1,nf 1
    n4,w  1.0   n4,l  0.5   n4,nf 4
    p4,w  1.0   p4,l  0.35  p4,nf 4
}
