# z-domain loop model of the hybrid PLL
