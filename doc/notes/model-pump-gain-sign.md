# Model bench accepted a pump with no down current

With the switch that holds the pump's sink mirror off driven by cp_en in place of cp_en_b (tried by hand on a copy as a candidate fault, tt), the pump lost its down current. The loop bench's pump run then fitted +31.1 µA up and −6.0 µA down with a 14 ns offset, and the model bench carried on. The sampled plant took a negative down ratio, and the controller's cold start still reported lock at 19.10 µs, because lock is judged on feedback counts alone and the static phase error stayed under a reference period.

The model bench now fails with a message when either pump gain is not positive, so no loop is modelled on such a pump.
