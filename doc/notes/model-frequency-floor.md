# Model: bias from the frequency floor

The ring model first floored its frequency with a smooth maximum, fmin + (x + sqrt(x² + fmin²))/2. With fmin = 10 MHz this raised the frequency at 900 MHz by 31 ppm, which alone exceeds the 20 ppm lock limit whenever f0 is not refitted.

The floor is now a softplus that is replaced by the plain tuning law more than 20·fmin above the floor, where the two agree to 1e-9. The measured period at f0 = 900 MHz is 1/f0 to the printed digits.
