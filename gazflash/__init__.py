"""gazflash measurement and analysis code."""
