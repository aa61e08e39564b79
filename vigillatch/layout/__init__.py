# Layout generation
