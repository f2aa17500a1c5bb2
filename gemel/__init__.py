"""gemel-voter: radiation-tolerant voting and state-holding standard cells for SKY130."""
