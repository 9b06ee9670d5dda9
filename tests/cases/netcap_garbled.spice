* a capacitor whose value can't be read
.subckt hembi_column bl vss
C0 bl vss one.5f
.ends
