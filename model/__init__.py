# epicascode amplifier model
