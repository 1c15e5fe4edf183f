"""Measurement and build helpers of the fri5t SRAM macro."""
