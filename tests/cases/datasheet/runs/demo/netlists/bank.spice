* bank, extracted by Magic
