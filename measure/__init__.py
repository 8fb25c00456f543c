"""natwakeflash measurements"""
