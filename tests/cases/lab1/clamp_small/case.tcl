# The clamp device at 1/20 of its width (mult 200 -> 10): PS and ND rise.
edits {{file esd.sch map {{name=Mc L=0.15 W=100 nf=20 mult=200} {name=Mc L=0.15 W=100 nf=20 mult=10}}}}
