# Passband gain taken with two tones at twice the rated swing

Case: the function bench took `function.gain_10k_db` as a Fourier of the continuous buffer output while a 10 kHz and a 500 kHz tone of 0.1 V differential peak each ran together. G_in saw 400 mVpp, twice the rated 200 mVpp, and the figure read -0.31 dB at tt and -1.32 dB at ss_cold (CI run on 65c40e4). The specification's passband gain is a small-signal property of the chain, and the figure mixed in the compression of the next note.

Cause: one transient served both locked function rows, and the gain was read where the rejection was.

Fix: the function bench runs one transient from power-up after the trim. The 10 kHz tone of 200 mVpp runs alone for one period, and the gain comes from the ADC's 100 held samples of it (`measure.held_samples`), as the THD deck reads its samples. The 500 kHz tone of the same level is then added, and after 20 us of settling one period of both tones gives the rejection, the change of the 10 kHz gain and the 10 kHz tone's THD, all from the buffer output. The held-sample gain is -0.006 dB at tt (code 15) and -0.009 dB at ss_cold (code 28). The project row `function_gain_corners` holds it at every corner. The transient is 312 us long against 193 us, and took 27,401 time points at tt against 14,247 (`signoff sim signoff/kaupass.toml function --corner tt` on the tree of 37521ce).
