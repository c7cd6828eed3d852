* ladder
