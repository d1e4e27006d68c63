.subckt halfer top mid vss
xr1 top mid vss rppd w=1u l=10u m=1 b=0
xr2 mid vss vss rppd w=1u l=10u m=1 b=0
.ends
