"""quietsample-pll measurement and model code."""
