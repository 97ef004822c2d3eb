"""Real-number model of rutsar and its adc_sndr bench."""
