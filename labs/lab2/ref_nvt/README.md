# lab 2, variant: nfet_03v3_nvt cascode (kept as a documented variant)

The reference of before issue 13 with its cascode on a 3.3 V native device:
resistor bias from VDD (Rref), no on-chip supply decoupling, the cascode gate
on VDD. Graded as the test case tests/cases/lab2/nvt (same file). Since the
lab-2 stability bench carries the package (1 nH in VDD, 0.5 nH in ground) it
is unstable (mu_min 0.13 at tt) and its S21 is below 12 dB at tt: it shows
why the reference (labs/lab2/ref) has damped decoupling and a filtered
cascode gate. Not updated to the new bias.
