* eight dc inputs at ideal code centres, stepped 5 ns after the input switches open
.param lsb={2*(vrefp-vrefn)/1024} cm={(vrefp+vrefn)/2}
.func half(code) {(code+0.5-512)*lsb/2}
.func step(index) {wake_shift+(14*index-10)*period+5n}
vinp_s vinp_s 0 pwl(0 {cm+half(4)}
+ {step(1)} {cm+half(4)} {step(1)+1n} {cm+half(1020)}
+ {step(2)} {cm+half(1020)} {step(2)+1n} {cm+half(161)}
+ {step(3)} {cm+half(161)} {step(3)+1n} {cm+half(862)}
+ {step(4)} {cm+half(862)} {step(4)+1n} {cm+half(302)}
+ {step(5)} {cm+half(302)} {step(5)+1n} {cm+half(701)}
+ {step(6)} {cm+half(701)} {step(6)+1n} {cm+half(509)}
+ {step(7)} {cm+half(509)} {step(7)+1n} {cm+half(514)})
vinn_s vinn_s 0 pwl(0 {cm-half(4)}
+ {step(1)} {cm-half(4)} {step(1)+1n} {cm-half(1020)}
+ {step(2)} {cm-half(1020)} {step(2)+1n} {cm-half(161)}
+ {step(3)} {cm-half(161)} {step(3)+1n} {cm-half(862)}
+ {step(4)} {cm-half(862)} {step(4)+1n} {cm-half(302)}
+ {step(5)} {cm-half(302)} {step(5)+1n} {cm-half(701)}
+ {step(6)} {cm-half(701)} {step(6)+1n} {cm-half(509)}
+ {step(7)} {cm-half(509)} {step(7)+1n} {cm-half(514)})
rinp vinp_s vinp 200
rinn vinn_s vinn 200
