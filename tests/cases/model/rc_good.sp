rc step with a known time constant

V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
tran 10n 5u
meas tran half when v(out)=0.5 rise=1
echo "half = $&half"
.endc
.end
