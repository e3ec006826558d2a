* Deck whose tran lines disagree on the step
vin in 0 sin(0 1 1e9)
rin in 0 1k
.control
  tran 8p 60n 40n
  tran 2p 10n
.endc
.end
