# cal_noise, attempt 3: the amplifier term with the decision's own filtering

The amplifier's noise at f was integrated flat from 100 kHz to 10 GHz. We took the spectrum of the same .noise analysis at fast_hot on the extracted core and weighted it by the two filters that the decision really applies: the comparator's integration over t_int = 2.77 ns, |sinc(f·t_int)|², and the difference against the reference taken 1.9 µs earlier, 1 − cos(2πf·1.9 µs), in place of the flat cut at 100 kHz. The term fell from 260 to 241 µV. Most of the noise lies below 10 MHz (214 µV), where neither filter acts.

With that weighting the amplifier term would be 0.90% and the total 1.54% at fast_hot, still above 1.5%, so the bench keeps its simpler flat estimate. Closing the row needs a larger X1 or a quieter amplifier, both of which cost the loop's settling and power, while the search's total error (about 3.7% at fast_hot with the other terms as measured) stays inside the 5% of cal_gain.
