* Single-pole stage for the noise measurement test: 10 kohm into 1 pF, unity gain at 1 kHz
Vin in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1p
.control
ac lin 1 1k 1k
let gain_1k = mag(v(out))
echo "gain_1k = $&gain_1k"
noise v(out) vin dec 20 1k FMAX
setplot noise1
wrdata output_noise.txt onoise_spectrum
wrdata input_noise.txt inoise_spectrum
.endc
.end
