"""Python model of the Thiquad PLL."""
