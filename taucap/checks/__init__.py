"""Own layout checks for what the sign-off command does not judge."""
