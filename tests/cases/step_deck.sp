* Deck whose step is read by the model bench
* tran 1p 2n is a comment, not the step
vin in 0 sin(0 1 1e9)
rin in 0 1k
.control
  tran 8p 60n 40n
  tran 8p 10n
.endc
.end
