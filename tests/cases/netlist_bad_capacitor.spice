* Parser case: a MIM multiplied with m, which the comparison would read as one capacitor
.subckt decoupled bias vss
XC1 bias vss cap_cmim w=58u l=58u m=2
.ends decoupled
