* rc testbench that ends with a nonzero exit status and no error line
vin in 0 pwl(0 0 1n 1 10n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
echo last words of the deck
quit 3
.endc
.end
