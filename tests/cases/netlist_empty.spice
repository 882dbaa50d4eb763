** comments and controls only
.subckt none a b
.ends
.end
