output loads at DC, each carrying the full-scale current

* full-scale current into each output, from the bench
ip 0 outp 1.02m
in 0 outn 1.02m
xload outp outn 0 load

.option num_threads=1
.control
op
let outp_ohm = v(outp) / 1.02m
let outn_ohm = v(outn) / 1.02m
let match_pct = 200 * (outp_ohm - outn_ohm) / (outp_ohm + outn_ohm)
echo "resistance_ohm = $&outp_ohm"
echo "resistance_ohm = $&outn_ohm"
echo "outp_ohm = $&outp_ohm"
echo "outn_ohm = $&outn_ohm"
echo "match_pct = $&match_pct"
.endc
.end
