"""gm/ID sizing of the analog cells."""
