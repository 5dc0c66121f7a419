"""hurdleflash: pins, logic reference and measurements of the flash quantizer."""
